# Split bench started with metastable cells

The first split bench set the stored pattern with .nodeset. At sf_cold the initial operating point went through dynamic gmin stepping and ended with every cell node at 0.51 V, so the read would have measured a split between two metastable cells. The bench's own check stopped the run ("cells or control not in their start states").

The cells now start from .ic on both storage nodes, which holds them during the operating point and releases them at time zero, and the check reads the cells of rows 14 and 15 and SAE just before the first CLK edge.
