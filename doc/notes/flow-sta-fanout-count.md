# OpenSTA crash on the fanout violation count

The first timing script of the routed sequencer stopped sta with a segmentation fault and an empty log. The crash was in `sta::max_fanout_violation_count`, called before any fanout check had been reported in the session. After `report_check_types -max_fanout` the same call returns its count. flow/timing.tcl therefore writes the slew, capacitance and fanout check report (into the paths file beside the corner's report) before it counts the violations, and says why.
