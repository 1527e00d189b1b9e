# Bench probes on the drawn core

Once the core was listed with its layout, every macro bench simulated its extraction, which is flat. The power-up state of the cells (.ic), the nodesets of the snm and offset benches and the device currents of the standby bench named the schematic's hierarchy (xcore.xr0c0.q, xcore.xdriver.xfoot), so ngspice would have ignored the node names with a warning and the standby bench would have lost its source-line current.

Cell nodes are now written with the extracted names (xcore.xr0c0_q, xcore.xdriver_gate), which signoff keeps from the schematic. A run with `--schematic` therefore starts the array from an undefined state, and ngspice warns about every .ic line. Devices are renumbered in the extraction, so the standby bench finds the footer fingers and the clamp at run time with scripts/source_line.py, which reads the netlist that the run simulates and works on both forms. The kit's lv MOS reports its channel current positive whichever diffusion is named drain, so the fingers that the extraction names source first are added, not subtracted: the first version subtracted them and the measure stopped on a source-line current of the wrong sign in the awake window.
