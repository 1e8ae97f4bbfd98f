.. ----------------------------------------------------------------------------
.. input_tie_offset.rst   Offset stored through the input tie
.. ----------------------------------------------------------------------------

Offset stored through the input tie
===================================

Failure
-------

With minimum transmission gates (0.42/0.15) for the INP-INN tie, the first
schematic runs of the loop filter read +0.14 %FS at +40 nA and +1.08 %FS at
-40 nA, an offset of about +0.6 %FS. The runs used the loop filter and CMFB
cells with a behavioural comparator, latch and DAC in the testbench
(exploratory decks, not kept in the repository), at the typical corner.

Cause
-----

During RST the DAC current enters one input node only, and half of it crosses
the tie to reach the other G00 diode. The drop across the tie is stored in the
G00 gates when they are released, so one half's log mapping starts from a
slightly higher current than the other. A drop of a few hundred microvolts is
already a fraction of a percent of the input current, because the mapping
moves by nU_T/w per e-fold.

Fix
---

The INP-INN tie is now 4/0.15 for both devices. The same runs then read
-0.32 %FS and +0.23 %FS, so the offset fell to about -0.05 %FS and what is
left is gain error. The state ties carry only mismatch currents and stay at
1/0.15. The reset-release testbench, which forces DOUT to 0 and to 1 during
RST, guards this case.
