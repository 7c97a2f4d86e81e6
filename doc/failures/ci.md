# CI failures

## Sign-off ran on one core

The last two CI runs did not finish within their 120 minutes. We had read the local whole runs, in which signoff took the benches one at a time, as signoff's own way of running a configuration, and cut the benches to fit a serial run.

- Cause: `.ci/run` exports OMP_NUM_THREADS=1 for the simulators and then called `signoff run -j "$(nproc)"`. GNU nproc honours OMP_NUM_THREADS, so it printed 1 and the sign-off ran every bench, sample and fault one after the other, on one of the machine's cores. `OMP_NUM_THREADS=1 nproc` prints 1 on this machine, and `nproc` alone prints 8.
- Fix: `.ci/run` counts the cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset, before it exports them, passes that count to make and to signoff, and prints it. signoff then runs as many benches at once as the machine has cores, each ngspice run on one thread.
