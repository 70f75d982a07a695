Design failures
===============

Each entry gives what failed, its cause and its fix, with the run that showed it.

Standby leakage over its limit
------------------------------

The first standby run at ff, 85 C and 1.98 V averaged 7.47 uA against the 3 uA limit
(``signoff sim`` of the standby testbench at that corner). A block-by-block leakage deck at the
same corner put 3.49 uA in the decoder, 0.86 uA in the control drivers and 1.4 uA in the 16
columns. The cause is the PMOS. An off ``pfet_01v8`` at 0.15 um leaks about 37 nA/um there
(147 nA for a 4 um device), against 0.55 nA at 0.18 um and 0.07 nA at 0.20 um, and every
wordline driver holds a 4 um pull-up off in standby. The NMOS leak far less (0.11 nA for 2 um).
We moved every PMOS of the periphery gates and the cell pull-ups to 0.18 um. The same deck then
gave 0.33 uA for all blocks together.

Whole-macro runs far over their CPU cap
---------------------------------------

The first run-mode march at tt took 13 CPU-minutes against a 4 minute cap, and one run held
3 GB. Each kit transistor is a subcircuit that carries its own copy of 48 binned models, so
setting up about 4,000 devices costs some 45 s and the memory, and the transient then costs
about 10 ms for each Newton iteration. Device bypass and a 200 ps step limit in the functional
testbenches (march, address, standby) cut the transient by about a third. The read testbench,
which takes times, keeps a 50 ps limit. CI runs signoff on 6 cores so that six such runs fit in
memory.

Dummy wordline level with the real one
--------------------------------------

With a dummy driver of the real row's size, ``rwl`` reached 50% only 11 ps after the far
wordline at tt, 1.62 V and -40 C (read testbench), close enough that mismatch could turn it
round and fire the replica early. The dummy driver is now 15% narrower, and ``rwl`` trails by
14 ps on both edges at tt, 1.8 V.
