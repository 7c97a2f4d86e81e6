# CI failures

## Sign-off ran on one core

The last two CI runs did not finish within their 120 minutes. We had read the local whole runs, in which signoff took the benches one at a time, as signoff's own way of running a configuration, and cut the benches to fit a serial run.

- Cause: `.ci/run` exports OMP_NUM_THREADS=1 for the simulators and then called `signoff run -j "$(nproc)"`. GNU nproc honours OMP_NUM_THREADS, so it printed 1 and the sign-off ran every bench, sample and fault one after the other, on one of the machine's cores. `OMP_NUM_THREADS=1 nproc` prints 1 on this machine, and `nproc` alone prints 8.
- Fix: `.ci/run` counts the cores with OMP_NUM_THREADS and OMP_THREAD_LIMIT unset, before it exports them, passes that count to make and to signoff, and prints it. signoff then runs as many benches at once as the machine has cores, each ngspice run on one thread.

A whole `bash .ci/run` of commit 1705cc1 on a fresh clone with an empty HOME, held to two cores with `taskset`, then printed `== signoff on 2 cores`, ran two benches at a time and ended SIGNOFF OPEN after 105 minutes (92 minutes for the spec check, 11 for the faults), with 185 minutes of CPU time. That is inside CI's 120 minutes but with little to spare, so the loop bench then ran its transistor and settling runs side by side, and the filter fault moved to a bandwidth row at tt alone.

The same run of commit eb9525a ended SIGNOFF OPEN after 94 minutes (87 for the spec check, 6 for the faults), with 173 minutes of CPU time.

## CI time (attempt 3 of 3)

The project keeps the whole CI run under about 150 core-minutes, so that a two-core machine finishes in CI's 120 minutes. The run of commit 3d4eea8 took 258 CPU-minutes on four cores (README, Run time). Attempt 1 was the cut above: the settling run stops after 0.3 us in CI and the filter fault judges one row at tt. Attempt 2 was the pump bench's replay of refdiv2 (pump bench cost note). As attempt 3 the benches simulate the drawn pump with its fingers merged (layout failures, Merged extraction for the benches), which halved the pump bench at tt (110 s against 219 s, side by side) and with it the 23 pump runs of a CI run.

The same change set adds the flow bench, whose detailed route alone takes about 32 minutes on one core (flow notes). What a CI run needs at the least is then about:

- the loop bench's transistor and settling runs at three corners, about 60 to 78 core-minutes,
- the pump bench at three corners and its 20 samples, about 40,
- the flow bench, about 39,
- the vco, divider, spur and model benches, about 45 together,
- the cp configuration, the faults and the build and tests, about 20.

That is over 200 core-minutes before the settling run to lock (15 to 20 more a corner), and none of these runs can shrink further without moving its figures (pump bench cost note, Settling run too costly for CI at three corners). The item stays open as out of reach, with the CI run's own figures in the README.

The whole `bash .ci/run` of commit 0037704 on a fresh clone with an empty HOME, held to four cores, then took 76 minutes of wall time and 213 minutes of CPU time, against 79 and 258 for commit 3d4eea8. A pump bench run took 1.7 minutes there against 3.6, a loop bench run 20.7 against 26.1, and the flow bench 41.1 minutes of one core (README, Run time).

## CI time measured in CPU time

The CI time item above, the pump bench's share and the settling run's exclusion rested on figures from ngspice's "Total analysis time", from run folders' file times and from runs held to four cores beside other runs. Those are wall times, or CPU times inflated by a shared machine.

- Cause: cost was read as wall time on a busy machine, two to three times its CPU time.
- Fix: whole runs timed with `time` (user plus sys) on a fresh clone with an empty HOME and eight otherwise idle cores. e8954b9, with the 0.3 us settling run, took 79.5 CPU-minutes and 21.3 minutes of wall time. b793f65 and fced870, which run the settling run to lock at every corner, took 124.7 and 131.6 CPU-minutes and 26.8 and 28.2 minutes of wall time, inside the 150 core-minutes of a two-core machine's 120 minutes. The items ci-time and pump-bench-cost are closed, and lock_typ, lock and channel are measured in CI.
