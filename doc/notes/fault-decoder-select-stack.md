# Row select gates that decode bit 0 alone

The planted circuit fault of the macro is a slip in the row decoder's four-input select gate. Its pull-down is a stack of four NMOS in series, and in the fault the top device's source is typed as VSS in place of the stack node M1. The gate output then follows its first input, the bit 0 line, and the pull-ups of the other three inputs only fight it, while the three lower devices of the stack hang from the rail. Every access opens the eight wordlines whose bit 0 matches the address.

In the bounce bench at ff_hot (address 15) wordlines 3, 5, 7, 9, 11 and 13 rose to between 1.32 and 1.34 V beside wordline 15, and wordline 1, whose three other pull-ups are on, reached 1.01 V. The odd rows hold equal data in the power-up pattern. Every bitline pair still splits by more than 1 V and the bench runs through, but the source line carries the current of eight rows.

## Figures

The read bounce row catches the fault at ff_hot and fs_hot. Each run was `signoff sim signoff/budlow.toml bounce --corner NAME` on the extracted core, with the decoder and the 16 columns as schematics. The CPU time is that of the whole command.

| Corner | Without the fault | CPU time | With the fault | CPU time |
|---|---|---|---|---|
| tt | 10.9 mV | 67 s | 28.1 mV | 56 s |
| ss_cold | 7.9 mV | 62 s | 22.2 mV | 42 s |
| ff_hot | 14.4 mV | 58 s | 34.7 mV | 71 s |
| sf_cold | 8.9 mV | 52 s | 22.5 mV | 50 s |
| fs_hot | 13.0 mV | 70 s | 33.6 mV | 62 s |

## Slips the row does not catch

Three other slips were simulated at ff_hot and stay below 30 mV. One miswired select input (row 7 decoded from TRUE3 in place of COMP3, which opens rows 7 and 15) gave 23.4 mV. The second device of the stack on VSS, which opens rows 7, 11 and 15 and leaves row 3 shut, gave 23.8 mV. A wordline driver ten times too wide (8/0.13 um pull-up, 4/0.13 um pull-down) gave 16.3 mV.

With three rows open the bitlines fell from VDD to 60 mV within 0.6 ns, while the wordline was still rising, so the peak grows much less than the number of open rows. With the bitlines held at VDD one row lifts the source line by about 22 mV at ff_hot (The footer's ground return and the middle tie row, section Footer). A precharge device left on during the read keeps one row's current flowing, which stays near that figure, and was not simulated.
