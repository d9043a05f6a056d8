# A datasheet case (hand-written)

A small tree of the shapes that kamsa/datasheet.py reads, for tests/test_datasheet.py; every number is
made up, chosen so that each figure that the generator computes has a known answer (the test names it).
results/ is a sign-off output folder (RESULTS), mc/ the folder of `make mc`, tdec/ of `make tdec`,
ripple_phases/ of `make ripple-phases`, signoff/ a few rows of the configurations and a pending list
(the limits file is named kamsa_limits.toml, so that no tool takes it for a locked limits file). The ripple run's waveform (ripple.txt) is written by the test
itself from a known decision sequence.
