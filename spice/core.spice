.subckt core
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12
+ BLB13 BLB14 BLB15 SLP_N VDD VSS
* array, one instance a cell so each draws its own mismatch
xr0c0 BL0 BLB0 WL0 VSSC VDD VSS bitcell
xr0c1 BL1 BLB1 WL0 VSSC VDD VSS bitcell
xr0c2 BL2 BLB2 WL0 VSSC VDD VSS bitcell
xr0c3 BL3 BLB3 WL0 VSSC VDD VSS bitcell
xr0c4 BL4 BLB4 WL0 VSSC VDD VSS bitcell
xr0c5 BL5 BLB5 WL0 VSSC VDD VSS bitcell
xr0c6 BL6 BLB6 WL0 VSSC VDD VSS bitcell
xr0c7 BL7 BLB7 WL0 VSSC VDD VSS bitcell
xr0c8 BL8 BLB8 WL0 VSSC VDD VSS bitcell
xr0c9 BL9 BLB9 WL0 VSSC VDD VSS bitcell
xr0c10 BL10 BLB10 WL0 VSSC VDD VSS bitcell
xr0c11 BL11 BLB11 WL0 VSSC VDD VSS bitcell
xr0c12 BL12 BLB12 WL0 VSSC VDD VSS bitcell
xr0c13 BL13 BLB13 WL0 VSSC VDD VSS bitcell
xr0c14 BL14 BLB14 WL0 VSSC VDD VSS bitcell
xr0c15 BL15 BLB15 WL0 VSSC VDD VSS bitcell
xr1c0 BL0 BLB0 WL1 VSSC VDD VSS bitcell
xr1c1 BL1 BLB1 WL1 VSSC VDD VSS bitcell
xr1c2 BL2 BLB2 WL1 VSSC VDD VSS bitcell
xr1c3 BL3 BLB3 WL1 VSSC VDD VSS bitcell
xr1c4 BL4 BLB4 WL1 VSSC VDD VSS bitcell
xr1c5 BL5 BLB5 WL1 VSSC VDD VSS bitcell
xr1c6 BL6 BLB6 WL1 VSSC VDD VSS bitcell
xr1c7 BL7 BLB7 WL1 VSSC VDD VSS bitcell
xr1c8 BL8 BLB8 WL1 VSSC VDD VSS bitcell
xr1c9 BL9 BLB9 WL1 VSSC VDD VSS bitcell
xr1c10 BL10 BLB10 WL1 VSSC VDD VSS bitcell
xr1c11 BL11 BLB11 WL1 VSSC VDD VSS bitcell
xr1c12 BL12 BLB12 WL1 VSSC VDD VSS bitcell
xr1c13 BL13 BLB13 WL1 VSSC VDD VSS bitcell
xr1c14 BL14 BLB14 WL1 VSSC VDD VSS bitcell
xr1c15 BL15 BLB15 WL1 VSSC VDD VSS bitcell
xr2c0 BL0 BLB0 WL2 VSSC VDD VSS bitcell
xr2c1 BL1 BLB1 WL2 VSSC VDD VSS bitcell
xr2c2 BL2 BLB2 WL2 VSSC VDD VSS bitcell
xr2c3 BL3 BLB3 WL2 VSSC VDD VSS bitcell
xr2c4 BL4 BLB4 WL2 VSSC VDD VSS bitcell
xr2c5 BL5 BLB5 WL2 VSSC VDD VSS bitcell
xr2c6 BL6 BLB6 WL2 VSSC VDD VSS bitcell
xr2c7 BL7 BLB7 WL2 VSSC VDD VSS bitcell
xr2c8 BL8 BLB8 WL2 VSSC VDD VSS bitcell
xr2c9 BL9 BLB9 WL2 VSSC VDD VSS bitcell
xr2c10 BL10 BLB10 WL2 VSSC VDD VSS bitcell
xr2c11 BL11 BLB11 WL2 VSSC VDD VSS bitcell
xr2c12 BL12 BLB12 WL2 VSSC VDD VSS bitcell
xr2c13 BL13 BLB13 WL2 VSSC VDD VSS bitcell
xr2c14 BL14 BLB14 WL2 VSSC VDD VSS bitcell
xr2c15 BL15 BLB15 WL2 VSSC VDD VSS bitcell
xr3c0 BL0 BLB0 WL3 VSSC VDD VSS bitcell
xr3c1 BL1 BLB1 WL3 VSSC VDD VSS bitcell
xr3c2 BL2 BLB2 WL3 VSSC VDD VSS bitcell
xr3c3 BL3 BLB3 WL3 VSSC VDD VSS bitcell
xr3c4 BL4 BLB4 WL3 VSSC VDD VSS bitcell
xr3c5 BL5 BLB5 WL3 VSSC VDD VSS bitcell
xr3c6 BL6 BLB6 WL3 VSSC VDD VSS bitcell
xr3c7 BL7 BLB7 WL3 VSSC VDD VSS bitcell
xr3c8 BL8 BLB8 WL3 VSSC VDD VSS bitcell
xr3c9 BL9 BLB9 WL3 VSSC VDD VSS bitcell
xr3c10 BL10 BLB10 WL3 VSSC VDD VSS bitcell
xr3c11 BL11 BLB11 WL3 VSSC VDD VSS bitcell
xr3c12 BL12 BLB12 WL3 VSSC VDD VSS bitcell
xr3c13 BL13 BLB13 WL3 VSSC VDD VSS bitcell
xr3c14 BL14 BLB14 WL3 VSSC VDD VSS bitcell
xr3c15 BL15 BLB15 WL3 VSSC VDD VSS bitcell
xr4c0 BL0 BLB0 WL4 VSSC VDD VSS bitcell
xr4c1 BL1 BLB1 WL4 VSSC VDD VSS bitcell
xr4c2 BL2 BLB2 WL4 VSSC VDD VSS bitcell
xr4c3 BL3 BLB3 WL4 VSSC VDD VSS bitcell
xr4c4 BL4 BLB4 WL4 VSSC VDD VSS bitcell
xr4c5 BL5 BLB5 WL4 VSSC VDD VSS bitcell
xr4c6 BL6 BLB6 WL4 VSSC VDD VSS bitcell
xr4c7 BL7 BLB7 WL4 VSSC VDD VSS bitcell
xr4c8 BL8 BLB8 WL4 VSSC VDD VSS bitcell
xr4c9 BL9 BLB9 WL4 VSSC VDD VSS bitcell
xr4c10 BL10 BLB10 WL4 VSSC VDD VSS bitcell
xr4c11 BL11 BLB11 WL4 VSSC VDD VSS bitcell
xr4c12 BL12 BLB12 WL4 VSSC VDD VSS bitcell
xr4c13 BL13 BLB13 WL4 VSSC VDD VSS bitcell
xr4c14 BL14 BLB14 WL4 VSSC VDD VSS bitcell
xr4c15 BL15 BLB15 WL4 VSSC VDD VSS bitcell
xr5c0 BL0 BLB0 WL5 VSSC VDD VSS bitcell
xr5c1 BL1 BLB1 WL5 VSSC VDD VSS bitcell
xr5c2 BL2 BLB2 WL5 VSSC VDD VSS bitcell
xr5c3 BL3 BLB3 WL5 VSSC VDD VSS bitcell
xr5c4 BL4 BLB4 WL5 VSSC VDD VSS bitcell
xr5c5 BL5 BLB5 WL5 VSSC VDD VSS bitcell
xr5c6 BL6 BLB6 WL5 VSSC VDD VSS bitcell
xr5c7 BL7 BLB7 WL5 VSSC VDD VSS bitcell
xr5c8 BL8 BLB8 WL5 VSSC VDD VSS bitcell
xr5c9 BL9 BLB9 WL5 VSSC VDD VSS bitcell
xr5c10 BL10 BLB10 WL5 VSSC VDD VSS bitcell
xr5c11 BL11 BLB11 WL5 VSSC VDD VSS bitcell
xr5c12 BL12 BLB12 WL5 VSSC VDD VSS bitcell
xr5c13 BL13 BLB13 WL5 VSSC VDD VSS bitcell
xr5c14 BL14 BLB14 WL5 VSSC VDD VSS bitcell
xr5c15 BL15 BLB15 WL5 VSSC VDD VSS bitcell
xr6c0 BL0 BLB0 WL6 VSSC VDD VSS bitcell
xr6c1 BL1 BLB1 WL6 VSSC VDD VSS bitcell
xr6c2 BL2 BLB2 WL6 VSSC VDD VSS bitcell
xr6c3 BL3 BLB3 WL6 VSSC VDD VSS bitcell
xr6c4 BL4 BLB4 WL6 VSSC VDD VSS bitcell
xr6c5 BL5 BLB5 WL6 VSSC VDD VSS bitcell
xr6c6 BL6 BLB6 WL6 VSSC VDD VSS bitcell
xr6c7 BL7 BLB7 WL6 VSSC VDD VSS bitcell
xr6c8 BL8 BLB8 WL6 VSSC VDD VSS bitcell
xr6c9 BL9 BLB9 WL6 VSSC VDD VSS bitcell
xr6c10 BL10 BLB10 WL6 VSSC VDD VSS bitcell
xr6c11 BL11 BLB11 WL6 VSSC VDD VSS bitcell
xr6c12 BL12 BLB12 WL6 VSSC VDD VSS bitcell
xr6c13 BL13 BLB13 WL6 VSSC VDD VSS bitcell
xr6c14 BL14 BLB14 WL6 VSSC VDD VSS bitcell
xr6c15 BL15 BLB15 WL6 VSSC VDD VSS bitcell
xr7c0 BL0 BLB0 WL7 VSSC VDD VSS bitcell
xr7c1 BL1 BLB1 WL7 VSSC VDD VSS bitcell
xr7c2 BL2 BLB2 WL7 VSSC VDD VSS bitcell
xr7c3 BL3 BLB3 WL7 VSSC VDD VSS bitcell
xr7c4 BL4 BLB4 WL7 VSSC VDD VSS bitcell
xr7c5 BL5 BLB5 WL7 VSSC VDD VSS bitcell
xr7c6 BL6 BLB6 WL7 VSSC VDD VSS bitcell
xr7c7 BL7 BLB7 WL7 VSSC VDD VSS bitcell
xr7c8 BL8 BLB8 WL7 VSSC VDD VSS bitcell
xr7c9 BL9 BLB9 WL7 VSSC VDD VSS bitcell
xr7c10 BL10 BLB10 WL7 VSSC VDD VSS bitcell
xr7c11 BL11 BLB11 WL7 VSSC VDD VSS bitcell
xr7c12 BL12 BLB12 WL7 VSSC VDD VSS bitcell
xr7c13 BL13 BLB13 WL7 VSSC VDD VSS bitcell
xr7c14 BL14 BLB14 WL7 VSSC VDD VSS bitcell
xr7c15 BL15 BLB15 WL7 VSSC VDD VSS bitcell
xr8c0 BL0 BLB0 WL8 VSSC VDD VSS bitcell
xr8c1 BL1 BLB1 WL8 VSSC VDD VSS bitcell
xr8c2 BL2 BLB2 WL8 VSSC VDD VSS bitcell
xr8c3 BL3 BLB3 WL8 VSSC VDD VSS bitcell
xr8c4 BL4 BLB4 WL8 VSSC VDD VSS bitcell
xr8c5 BL5 BLB5 WL8 VSSC VDD VSS bitcell
xr8c6 BL6 BLB6 WL8 VSSC VDD VSS bitcell
xr8c7 BL7 BLB7 WL8 VSSC VDD VSS bitcell
xr8c8 BL8 BLB8 WL8 VSSC VDD VSS bitcell
xr8c9 BL9 BLB9 WL8 VSSC VDD VSS bitcell
xr8c10 BL10 BLB10 WL8 VSSC VDD VSS bitcell
xr8c11 BL11 BLB11 WL8 VSSC VDD VSS bitcell
xr8c12 BL12 BLB12 WL8 VSSC VDD VSS bitcell
xr8c13 BL13 BLB13 WL8 VSSC VDD VSS bitcell
xr8c14 BL14 BLB14 WL8 VSSC VDD VSS bitcell
xr8c15 BL15 BLB15 WL8 VSSC VDD VSS bitcell
xr9c0 BL0 BLB0 WL9 VSSC VDD VSS bitcell
xr9c1 BL1 BLB1 WL9 VSSC VDD VSS bitcell
xr9c2 BL2 BLB2 WL9 VSSC VDD VSS bitcell
xr9c3 BL3 BLB3 WL9 VSSC VDD VSS bitcell
xr9c4 BL4 BLB4 WL9 VSSC VDD VSS bitcell
xr9c5 BL5 BLB5 WL9 VSSC VDD VSS bitcell
xr9c6 BL6 BLB6 WL9 VSSC VDD VSS bitcell
xr9c7 BL7 BLB7 WL9 VSSC VDD VSS bitcell
xr9c8 BL8 BLB8 WL9 VSSC VDD VSS bitcell
xr9c9 BL9 BLB9 WL9 VSSC VDD VSS bitcell
xr9c10 BL10 BLB10 WL9 VSSC VDD VSS bitcell
xr9c11 BL11 BLB11 WL9 VSSC VDD VSS bitcell
xr9c12 BL12 BLB12 WL9 VSSC VDD VSS bitcell
xr9c13 BL13 BLB13 WL9 VSSC VDD VSS bitcell
xr9c14 BL14 BLB14 WL9 VSSC VDD VSS bitcell
xr9c15 BL15 BLB15 WL9 VSSC VDD VSS bitcell
xr10c0 BL0 BLB0 WL10 VSSC VDD VSS bitcell
xr10c1 BL1 BLB1 WL10 VSSC VDD VSS bitcell
xr10c2 BL2 BLB2 WL10 VSSC VDD VSS bitcell
xr10c3 BL3 BLB3 WL10 VSSC VDD VSS bitcell
xr10c4 BL4 BLB4 WL10 VSSC VDD VSS bitcell
xr10c5 BL5 BLB5 WL10 VSSC VDD VSS bitcell
xr10c6 BL6 BLB6 WL10 VSSC VDD VSS bitcell
xr10c7 BL7 BLB7 WL10 VSSC VDD VSS bitcell
xr10c8 BL8 BLB8 WL10 VSSC VDD VSS bitcell
xr10c9 BL9 BLB9 WL10 VSSC VDD VSS bitcell
xr10c10 BL10 BLB10 WL10 VSSC VDD VSS bitcell
xr10c11 BL11 BLB11 WL10 VSSC VDD VSS bitcell
xr10c12 BL12 BLB12 WL10 VSSC VDD VSS bitcell
xr10c13 BL13 BLB13 WL10 VSSC VDD VSS bitcell
xr10c14 BL14 BLB14 WL10 VSSC VDD VSS bitcell
xr10c15 BL15 BLB15 WL10 VSSC VDD VSS bitcell
xr11c0 BL0 BLB0 WL11 VSSC VDD VSS bitcell
xr11c1 BL1 BLB1 WL11 VSSC VDD VSS bitcell
xr11c2 BL2 BLB2 WL11 VSSC VDD VSS bitcell
xr11c3 BL3 BLB3 WL11 VSSC VDD VSS bitcell
xr11c4 BL4 BLB4 WL11 VSSC VDD VSS bitcell
xr11c5 BL5 BLB5 WL11 VSSC VDD VSS bitcell
xr11c6 BL6 BLB6 WL11 VSSC VDD VSS bitcell
xr11c7 BL7 BLB7 WL11 VSSC VDD VSS bitcell
xr11c8 BL8 BLB8 WL11 VSSC VDD VSS bitcell
xr11c9 BL9 BLB9 WL11 VSSC VDD VSS bitcell
xr11c10 BL10 BLB10 WL11 VSSC VDD VSS bitcell
xr11c11 BL11 BLB11 WL11 VSSC VDD VSS bitcell
xr11c12 BL12 BLB12 WL11 VSSC VDD VSS bitcell
xr11c13 BL13 BLB13 WL11 VSSC VDD VSS bitcell
xr11c14 BL14 BLB14 WL11 VSSC VDD VSS bitcell
xr11c15 BL15 BLB15 WL11 VSSC VDD VSS bitcell
xr12c0 BL0 BLB0 WL12 VSSC VDD VSS bitcell
xr12c1 BL1 BLB1 WL12 VSSC VDD VSS bitcell
xr12c2 BL2 BLB2 WL12 VSSC VDD VSS bitcell
xr12c3 BL3 BLB3 WL12 VSSC VDD VSS bitcell
xr12c4 BL4 BLB4 WL12 VSSC VDD VSS bitcell
xr12c5 BL5 BLB5 WL12 VSSC VDD VSS bitcell
xr12c6 BL6 BLB6 WL12 VSSC VDD VSS bitcell
xr12c7 BL7 BLB7 WL12 VSSC VDD VSS bitcell
xr12c8 BL8 BLB8 WL12 VSSC VDD VSS bitcell
xr12c9 BL9 BLB9 WL12 VSSC VDD VSS bitcell
xr12c10 BL10 BLB10 WL12 VSSC VDD VSS bitcell
xr12c11 BL11 BLB11 WL12 VSSC VDD VSS bitcell
xr12c12 BL12 BLB12 WL12 VSSC VDD VSS bitcell
xr12c13 BL13 BLB13 WL12 VSSC VDD VSS bitcell
xr12c14 BL14 BLB14 WL12 VSSC VDD VSS bitcell
xr12c15 BL15 BLB15 WL12 VSSC VDD VSS bitcell
xr13c0 BL0 BLB0 WL13 VSSC VDD VSS bitcell
xr13c1 BL1 BLB1 WL13 VSSC VDD VSS bitcell
xr13c2 BL2 BLB2 WL13 VSSC VDD VSS bitcell
xr13c3 BL3 BLB3 WL13 VSSC VDD VSS bitcell
xr13c4 BL4 BLB4 WL13 VSSC VDD VSS bitcell
xr13c5 BL5 BLB5 WL13 VSSC VDD VSS bitcell
xr13c6 BL6 BLB6 WL13 VSSC VDD VSS bitcell
xr13c7 BL7 BLB7 WL13 VSSC VDD VSS bitcell
xr13c8 BL8 BLB8 WL13 VSSC VDD VSS bitcell
xr13c9 BL9 BLB9 WL13 VSSC VDD VSS bitcell
xr13c10 BL10 BLB10 WL13 VSSC VDD VSS bitcell
xr13c11 BL11 BLB11 WL13 VSSC VDD VSS bitcell
xr13c12 BL12 BLB12 WL13 VSSC VDD VSS bitcell
xr13c13 BL13 BLB13 WL13 VSSC VDD VSS bitcell
xr13c14 BL14 BLB14 WL13 VSSC VDD VSS bitcell
xr13c15 BL15 BLB15 WL13 VSSC VDD VSS bitcell
xr14c0 BL0 BLB0 WL14 VSSC VDD VSS bitcell
xr14c1 BL1 BLB1 WL14 VSSC VDD VSS bitcell
xr14c2 BL2 BLB2 WL14 VSSC VDD VSS bitcell
xr14c3 BL3 BLB3 WL14 VSSC VDD VSS bitcell
xr14c4 BL4 BLB4 WL14 VSSC VDD VSS bitcell
xr14c5 BL5 BLB5 WL14 VSSC VDD VSS bitcell
xr14c6 BL6 BLB6 WL14 VSSC VDD VSS bitcell
xr14c7 BL7 BLB7 WL14 VSSC VDD VSS bitcell
xr14c8 BL8 BLB8 WL14 VSSC VDD VSS bitcell
xr14c9 BL9 BLB9 WL14 VSSC VDD VSS bitcell
xr14c10 BL10 BLB10 WL14 VSSC VDD VSS bitcell
xr14c11 BL11 BLB11 WL14 VSSC VDD VSS bitcell
xr14c12 BL12 BLB12 WL14 VSSC VDD VSS bitcell
xr14c13 BL13 BLB13 WL14 VSSC VDD VSS bitcell
xr14c14 BL14 BLB14 WL14 VSSC VDD VSS bitcell
xr14c15 BL15 BLB15 WL14 VSSC VDD VSS bitcell
xr15c0 BL0 BLB0 WL15 VSSC VDD VSS bitcell
xr15c1 BL1 BLB1 WL15 VSSC VDD VSS bitcell
xr15c2 BL2 BLB2 WL15 VSSC VDD VSS bitcell
xr15c3 BL3 BLB3 WL15 VSSC VDD VSS bitcell
xr15c4 BL4 BLB4 WL15 VSSC VDD VSS bitcell
xr15c5 BL5 BLB5 WL15 VSSC VDD VSS bitcell
xr15c6 BL6 BLB6 WL15 VSSC VDD VSS bitcell
xr15c7 BL7 BLB7 WL15 VSSC VDD VSS bitcell
xr15c8 BL8 BLB8 WL15 VSSC VDD VSS bitcell
xr15c9 BL9 BLB9 WL15 VSSC VDD VSS bitcell
xr15c10 BL10 BLB10 WL15 VSSC VDD VSS bitcell
xr15c11 BL11 BLB11 WL15 VSSC VDD VSS bitcell
xr15c12 BL12 BLB12 WL15 VSSC VDD VSS bitcell
xr15c13 BL13 BLB13 WL15 VSSC VDD VSS bitcell
xr15c14 BL14 BLB14 WL15 VSSC VDD VSS bitcell
xr15c15 BL15 BLB15 WL15 VSSC VDD VSS bitcell

* footer and clamp
xdriver SLP_N VSSC VDD VSS source_driver
.ends
