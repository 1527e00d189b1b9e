# Estimated source-line load and LVS of the core

LVS of the drawn core stops before matching with "the schematic holds ideal elements, which can't be drawn: xwire". The core schematic still carries the estimated load of the source line (`xwire VSSC VSS cparasitic c=80f`), and the kit's wire load is an ideal capacitor that no layout can draw.

The estimate has to leave the core schematic now that the core is drawn, since the extracted netlist carries the real source-line capacitance (399 fF today, see Extracted wire loads of the core). With only that line removed, LVS matched uniquely and DRC was clean. The core drawn today matches with 1594 devices, its 32 footer gates of 1.0 um included, all sizes exact. Benches that still simulate the schematic core then see no wire load on VSSC, so they should move to the extracted netlist at the same time.
