Continuous integration
======================

.ci/run installs make and the Python packages of requirements.txt, runs the tests of the measurement code (`make check`) and `signoff run signoff/kirlock.toml`, then prints signoff/pending and its own wall time. signoff runs every bench at every corner and mismatch sample side by side, on as many workers as the machine has cores, in the order of the specification's rows: the blocks bench at three corners and five samples first, then the loop bench and the supply bench at three corners. The loop bench at each corner is the longest single run, so it sets the wall time on a machine with eight cores.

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

The ngspice runs of that CI run took 204 minutes of CPU in all: 83 for the blocks bench (three corners and five mismatch samples), 88 for the loop bench and 33 for the supply bench. With eight cores to itself the run is set by the loop bench, about 30 minutes of CPU that starts once the mismatch samples free their workers, so it should come back near 35 minutes, but that was not measured here. On a machine with two cores the same runs queue behind one another and would need about 100 minutes, close to CI's limit of 120. The wall time misses the aim of 30 minutes and, as measured, the limit of 45, which stands in signoff/pending.
