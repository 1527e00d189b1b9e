# Two-stage latch released by NMOS devices

The first two-stage latch followed the usual double-tail form: the preamplifier outputs D1 and D2 held the latch outputs low through one NMOS each, and a PMOS head fed a cross-coupled latch. The bitlines sit near VDD, so the preamplifier pair enters triode once D1 and D2 fall to about VDD less one threshold (0.75 V at ff_hot), and the D1 to D2 difference collapses there. The NMOS release devices let go only below about 0.45 V, after the collapse. A 10 mV gate step then moved the offset 7.5 mV on a 1.0/0.13 um release device and 21 mV on a 0.6/0.13 um latch PMOS, and release devices of 2.0/0.3 um moved it 67 mV (saoffset scratch runs, ff_hot, nominal MOS models).

The latch is now fed through a PMOS pair whose gates are D1 and D2. It conducts as soon as D1 and D2 fall one PMOS threshold below VDD, while the preamplifier is still in saturation.
