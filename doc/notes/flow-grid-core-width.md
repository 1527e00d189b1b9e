# Core too narrow for the stock power grid

The first run of the stock flow on the sequencer set the core by a utilisation of 25 %, which gave a core about 53 um wide. The platform's grid script stopped at the power grid with PDN-0185 (insufficient width to add straps on TopMetal1), because its TopMetal1 and TopMetal2 straps start 13.6 um into the core and need about 54 um. The grid script is the kit's and stays as it is. flow/config.mk now gives the die (96 um square) and the core (60 um square) outright, so the sequencer's cells fill about a quarter of the core.
