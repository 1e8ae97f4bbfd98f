.. ----------------------------------------------------------------------------
.. ci_memory.rst   CI runs killed for memory
.. ----------------------------------------------------------------------------

CI runs killed for memory
=========================

Failure
-------

The first CI run with the model and agreement testbenches, on a clean clone,
lost the loop_filter runs of the loop filter's configuration at the slow and
fast corners: the kernel's out-of-memory killer ended both ngspice processes
(4.0 GB each) about 5 minutes into the run, and the run could no longer sign
off. `make sweep` ran beside it at low priority with three model testbenches
of its own.

Cause
-----

A deck's memory grows with the copies of the extracted loop filter that it
holds. Read from the processes of that run: the whole loop_filter testbench
(13 copies) takes 4.0 GB, the lag testbench (10 copies) 2.1 GB, the model's
trimmed loop_filter testbench (5 copies) 1.5 GB, the transfer testbench 1.1
GB and modulator_dc 0.7 GB. The loop filter's configuration ran its three
loop_filter runs at once (12 GB), and each model testbench ran its trimmed
loop_filter beside its lag testbench (3.6 GB, three corners at once), which
with modulator_dc and the sweep passed the machine's 23 GB.

Fix
---

The model's block testbenches run one after another, so a model testbench
takes at most 2.1 GB and an agreement testbench, whose modulator_dc runs
beside them, 2.8 GB. The loop filter's configuration runs one job at a time
(4.0 GB at the most) beside six jobs of the modulator's, which by estimate
keeps the whole under about 19 GB. The next CI run, of commit a4a31b2 with
nothing beside it but one low-priority model run for its first 12 minutes,
peaked at 13.9 GB (sampled every 15 s) and was green; its wall time is in
the README.
