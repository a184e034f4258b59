Continuous integration
======================

.ci/run installs make, Icarus Verilog where the machine lacks it and the Python packages of requirements.txt, runs the tests of the measurement code and the plant (`make check`), draws the vco (`make layout`), and runs `signoff run signoff/kirlock.toml` and `signoff run signoff/vco.toml` side by side, then prints signoff/pending and its own wall time.

Every simulation of the project takes a core token before it starts and gives it back when it ends: each ngspice run of a bench, each Icarus run of kirlock_ctrl (logic bench, reset test, the model's cold starts and ramp, the VCD of the locked case), each OpenSTA and OpenROAD run of the flow bench and the logic's power, and the stock flow itself. The tokens are nproc lock files in /tmp/kirlock-cores-UID, held with flock (benches/cores.py), so a run that crashes gives its token back with its process, and signoff's copies of the project for its fault runs draw on the same tokens. No more simulations therefore run at once than the machine has cores, whatever signoff's worker count, and a bench may run decks side by side. The macro's configuration runs with two workers more than the machine has cores, so that no bench waits for a worker while a core is idle and each of its three fault runs gets three workers, and the vco's with one worker inside one token, which also covers signoff's own DRC, LVS and extraction of the vco. The stock flow routes kirlock_ctrl beside them from the start, because the flow bench comes last in the macro's queue. The loop bench's runs up to the end of its settling run, and the stock flow, wait for tokens ahead of the other runs, because they are the longest chains. The loop bench runs its probes, its two ten-cycle runs and its pump decks beside its settling run. The blocks bench starts each deck of a corner as soon as the decks whose figures it takes have ended (the vco deck after the monitor-bias deck, the ring, regulator and pump-transfer decks after the vco deck, and the noise decks after the ring deck), so a corner's independent decks run side by side on tokens, and a mismatch sample runs its pump and monitor decks side by side. The route is made once into build/flow under a lock (flow/build.tcl, a Tcl script that make runs under flock, with a stamp of the RTL, the constraints, the flow's configuration, the tools' versions and the platform's files), and the flow bench and the loop bench's logic power read that route.

The extracted regulator holds 935 transistor fingers, and a simulation of the extracted vco took about ten times as long as one of the first drawing. The bench runner therefore joins the fingers of each extracted transistor that share model, size and all four nets into one device with m, adding up their junction areas and perimeters on the same nets, before it simulates a signoff netlist. The circuit is the same: a trim run of the ripple bench at tt_025C_1v80 on both netlists gave ring edges within 0.003 ps of each other over 119 edges, in 70 s of CPU against 715 s. Mismatch samples keep the fingers apart, because each finger draws its own mismatch.

.. list-table::
   :header-rows: 1

   * - Tree
     - Machine
     - Wall time of .ci/run
     - Last line
   * - First transistor loop, all-transistor settling run in the loop bench
     - 8 cores
     - 66 minutes
     - SIGNOFF FAIL (supply bench cell list)
   * - Two-run loop bench
     - 8 cores, shared with three all-transistor settling runs of make loop-full
     - 52.5 minutes (3151 s), commit ba27bc4
     - SIGNOFF OPEN
   * - Control logic with its bench, reset test and fault
     - 8 cores, nothing else running
     - 39.7 minutes (2380 s), commit ec92c39
     - SIGNOFF OPEN
   * - Loop model rows, noise decks, standby bench, divider recovery bench, three faults
     - 8 cores, nothing else running
     - 41.4 minutes (2484 s), commit d90e59d, of which 33.2 for the benches and 8.1 for the faults
     - SIGNOFF OPEN
   * - The same, with the plant's ring and filter parameters read in one place
     - 8 cores, nothing else running
     - 40.5 minutes (2428 s), commit 58c4da1, of which 32.1 for the benches and 8.1 for the faults, every figure as in the run of d90e59d
     - SIGNOFF OPEN
   * - Drawn vco, both configurations side by side, settling run preset from its own open-loop run
     - 8 cores, shared with the all-transistor settling run of make loop-full at tt
     - stopped in the faults after 58 minutes, commit 84aee5d, with every bench of both configurations finished
     - vco: SIGNOFF PASS; kirlock: not finished
   * - The same with a 2.1 us settling run and the vco's configuration at a lower priority
     - 8 cores, nothing else running
     - stopped after 33 minutes, commit 55b081d, because the vco's ripple bench, starved at the lower priority, ran past its 30 minute limit
     - vco: SIGNOFF FAIL
   * - Supply and ripple benches at the committed 1 GHz point, the vco's configuration at normal priority
     - 8 cores, shared for the first 15 minutes with one supply bench run outside CI
     - 55.9 minutes (3353 s), commit 50f508f, of which 48 for the benches and 7.8 for the three faults of signoff/kirlock.toml, over the limit of 45
     - vco: SIGNOFF PASS; kirlock: SIGNOFF OPEN; exit 0

   * - Quiet regulator, drawn again beside the ring, fingers joined for simulation, configurations side by side on six and two cores
     - 8 cores, nothing else running
     - 36.6 minutes (2196 s), commit 2686045, of which 8.7 for the three faults of signoff/kirlock.toml
     - vco: SIGNOFF PASS; kirlock: SIGNOFF OPEN; exit 0
   * - The same with documents and the configurations one after the other below four cores
     - 8 cores, nothing else running
     - 42.6 minutes (2558 s), commit aaa58dd, the same branch of the Makefile on eight cores, 221 minutes of CPU against 186 in the run of 2686045
     - vco: SIGNOFF PASS; kirlock: SIGNOFF OPEN; exit 0
   * - Regulator supply redrawn, logic repaired, PFD and pump without static phase offset, settling run of 3.0 us from 200 ps judged on a fitted tail, configurations on seven and one cores
     - 8 cores, nothing else running
     - 50.4 minutes (3023 s), commit 13fca89, of which 41.6 for the benches and 8.8 for the three faults of signoff/kirlock.toml, over the limit of 45
     - vco: SIGNOFF PASS; kirlock: SIGNOFF OPEN (the three flow rows, on signoff/pending); exit 0
   * - Core tokens for every simulation, the logic routed beside the configurations with its power on the loop, the ten cycles beside the settling run, the macro's configuration on seven workers
     - 8 cores, nothing else running
     - 48.9 minutes (2936 s), commit d4a085d, of which 6.1 for the three faults of signoff/kirlock.toml, over the limit of 45
     - vco: SIGNOFF PASS; kirlock: SIGNOFF PASS; exit 0
   * - The same with the macro's configuration on ten workers
     - 8 cores, nothing else running
     - 50.0 minutes (2997 s), commit 4512153, of which 4.4 for the three faults of signoff/kirlock.toml, over the limit of 45, every figure as in the run of d4a085d
     - vco: SIGNOFF PASS; kirlock: SIGNOFF PASS; exit 0
   * - Blocks bench's decks side by side, wake bench, bias cell and monitor string alive in standby, two ten-cycle runs with charge size, the model comparison's three measures, relock loop-back and trim
     - 8 cores, nothing else running, a machine about 2.7 times as fast as the one of the runs above
     - 26.8 minutes (1606 s), commit 9260546, of which 2.9 for the three faults of signoff/kirlock.toml; 155.5 ngspice CPU-minutes, 183.3 CPU-minutes for .ci/run in all, 11.74 CPU-minutes for the settling run at tt
     - vco: SIGNOFF PASS; kirlock: SIGNOFF OPEN (model_agreement, on signoff/pending); exit 0
   * - The same with documents and plots from that run
     - 8 cores, nothing else running, the same machine
     - 23.8 minutes (1426 s), commit 880e0e6, every figure as in the run of commit 9260546; 135.3 ngspice CPU-minutes, 160.6 CPU-minutes for .ci/run in all, 8.71 CPU-minutes for the settling run at tt; at most 8 simulation processes at once, sampled every second
     - vco: SIGNOFF PASS; kirlock: SIGNOFF OPEN (model_agreement, on signoff/pending); exit 0

The ngspice runs of the CI run of commit ba27bc4 took 204 minutes of CPU in all: 83 for the blocks bench (three corners and five mismatch samples), 88 for the loop bench and 33 for the supply bench. Those of commit d90e59d took 181 minutes (blocks 68, loop 84, supply 28), leaving out the divider recovery bench, which signoff runs as a deck. The blocks bench lost the divider recovery deck to its own bench and a third of its fmax search, and gained the noise decks (about half a minute at tt), the standby deck, and the logic's cold starts, relock and 200 us ramp around the plant (about 40 s a corner). The faults add 8 minutes after the benches, most of it the pump fault, which reruns the five mismatch samples. The run came back in 41.4 minutes, and that of commit 58c4da1 in 40.5, under the limit of 45 but above the aim of 30, which stands in signoff/pending. On a machine with two cores the same runs queue behind one another and would need about 100 minutes, close to CI's limit of 120.

The ngspice runs of the CI run of commit 2686045 took 174 minutes of CPU in all: 55.5 for the blocks bench (three corners and five samples), 61.5 for the loop bench, 24.3 for the supply bench, 20.2 for the vco's ripple bench and 12.7 for the pump fault, which reruns the five samples; .ci/run as a whole used 186 minutes of CPU. The loop bench's settling run at each corner (11.4 to 12.7 minutes) is the longest single run. On a machine with two cores the configurations run one after the other with both cores each, and the same work would take about 95 to 100 minutes, inside CI's limit of 120.

The ngspice runs of the CI run of commit 13fca89 took 238.5 minutes of CPU in its benches and faults: 72.9 for the blocks bench (three corners and five samples), 103.8 for the loop bench, 27.8 for the supply bench, 21.8 for the vco's ripple bench and 12.2 for the pump fault, which reruns the five samples. The loop bench's settling run now lasts 3.0 us and took 23.5 to 25.5 minutes of CPU a corner, so each loop bench ran about 40 minutes from its start at about the fourth minute, and the faults followed it. On a machine with two cores the same work would take about 120 minutes, at CI's limit, so the run time stands in signoff/pending (ci_wall_time).

The ngspice runs of the CI run of commit d4a085d took 277 minutes of CPU: 81.7 for the blocks bench (three corners and five samples), 118.6 for the loop bench (39.5, 37.1 and 42.0 a corner), 31.2 for the supply bench, 2.9 for the divider recovery bench, 26.6 for the vco's ripple bench and 15.7 for the faults, and the route of the logic took about 26 minutes of wall time on its own token. The same runs took 10 to 20 % more CPU than in the run of commit 13fca89 (the settling run 27.8 to 28.4 minutes with its preset run, against 23.5 to 25.5), because eight simulations now ran at once nearly all the time. The three settling runs started 8 to 11 minutes into the run, after the blocks bench's first four samples and each loop bench's ring, receiver and preset runs, and ended at about minute 37. The blocks bench's corners, which waited behind the settling runs for tokens, ended at minutes 33 to 40, and the supply bench at the fast corner, which waited for a worker until the blocks bench at tt ended, at minute 42. The pump fault then ran its five samples two at a time for six minutes. About 300 CPU-minutes on eight cores need at least 38 minutes, so the limit of 45 leaves little for the chain of samples, loop bench and faults. On two cores the same work needs about 150 minutes, over CI's 120, so CI needs four cores or more (ci_two_cores in signoff/pending).

With ten workers for the macro's configuration (commit 4512153) its ngspice runs took 267 minutes of CPU, the loop benches started in the first five minutes and the faults took 4.4 minutes with three workers each, but the run took 50.0 minutes. The loop benches ended at minutes 32 to 37. The blocks bench's corners, whose twenty or so decks each wait for a token at the normal rank, ended at minutes 41 to 46, and two mismatch samples, whose two decks wait likewise, took 15 and 30 minutes. A bench's serial chain of short decks therefore loses its turn to the other waiters at every deck, so the next step is a rank between the settling runs and the rest for the blocks bench's corners, or a token that a serial chain keeps from one deck to the next.

The ngspice runs of the CI run of commit 9260546 took 155.5 minutes of CPU: 56.1 for the blocks bench (17.0, 15.0 and 17.2 a corner and 1.1 to 1.5 a mismatch sample), 64.8 for the loop bench (23.0, 20.3 and 21.5 a corner), 12.9 for the supply bench, 1.6 for the divider recovery bench, 11.1 for the vco's ripple bench and 9.0 for the faults, and .ci/run used 183.3 minutes of CPU in all. The settling run with its preset run took 11.74 minutes at tt (11.81 and 10.76 at ss and ff). That machine ran the tree of commit 11d9480 in 20.9 minutes with 98 ngspice CPU-minutes, where the machine of the runs above needed 50 minutes and 267, so its figures are about 2.7 times smaller than those above. The work grew by the wake bench (11.6 minutes over three corners), the bias bench on its consumers' real input stages (8.6), the second ten-cycle run and the pump decks of the loop bench (about 3 a corner), and the monitor benches started from standby. The blocks bench now starts each deck once its inputs are in, but its decks still wait behind the loop bench's settling chains for tokens, so the pump-transfer decks at two corners ended at about minute 22, and the last benches ended at about minute 24 before the faults. The budget of about 75 ngspice CPU-minutes on this machine (200 on the slower one) is missed and stands in signoff/pending (ci_cpu_budget). On two cores of this machine the 183 CPU-minutes would need at least 92 minutes, and on two cores of the slower machine about 250, over CI's 120 (ci_two_cores).

Release run
-----------

`signoff run signoff/kirlock.toml --release`, which refuses anything still open, was run once on the clean clone of commit d4a085d after its CI run, with seven workers and nothing else running. It ended SIGNOFF PASS: every check passed (25 of 25 rows, the lock of the specification and the three planted faults) and nothing was refused, in 47.5 minutes (2438 s for the rows and 408 s for the faults). The open items of signoff/pending are the project's own (figures of the plan that are not rows of the specification, the CPU and wall-time aims, and the listed misses of the logic bench), which the release bars do not judge. The vco's configuration was not run with --release.
