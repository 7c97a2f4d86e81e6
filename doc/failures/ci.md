# CI failures

## Sign-off ran on one core

The last two CI runs did not finish within their 120 minutes. We had read the local whole runs, in which signoff took the benches one at a time, as signoff's own way of running a configuration, and cut the benches to fit a serial run.

- Cause: `.ci/run` exports OMP_NUM_THREADS=1 for the simulators and then called `signoff run -j "$(nproc)"`. GNU nproc honours OMP_NUM_THREADS, so it printed 1 and the sign-off ran every bench, sample and fault one after the other, on one of the machine's cores. `OMP_NUM_THREADS=1 nproc` prints 1 on this machine, and `nproc` alone prints 8.
- Fix: `.ci/run` counts the cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset, before it exports them, passes that count to make and to signoff, and prints it. signoff then runs as many benches at once as the machine has cores, each ngspice run on one thread.

A whole `bash .ci/run` of commit 1705cc1 on a fresh clone with an empty HOME, held to two cores with `taskset`, then printed `== signoff on 2 cores`, ran two benches at a time and ended SIGNOFF OPEN after 105 minutes (92 minutes for the spec check, 11 for the faults), with 185 minutes of CPU time. That is inside CI's 120 minutes but with little to spare, so the loop bench then ran its transistor and settling runs side by side, and the filter fault moved to a bandwidth row at tt alone.

The same run of commit eb9525a ended SIGNOFF OPEN after 94 minutes (87 for the spec check, 6 for the faults), with 173 minutes of CPU time.
