# Sequencer netlist refused at more than one corner

`signoff sim signoff/budlow.toml seqwake --corner tt,ss_cold` stopped before any run with "schematic of budlow_seq: there is no file spice/budlow_seq.spice", while the same bench at one corner ran. The [[cell]] entry of the synthesised sequencer gave only `netlist`, and with several corners the [library] pattern `spice/{cell}.spice` was applied to it as its schematic. The entry now names the synthesised netlist as its schematic too, and the two-corner run starts.
