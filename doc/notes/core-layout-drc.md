# Rule traps in the core layout

The first layout of the core failed the kit's DRC deck on six rules that are missing from the minima listed in Notes on the tools and the kit (Layout on SG13G2).

| Rule | Where | Cause | Fix |
|---|---|---|---|
| M1.d, Metal1 area 0.09 um2 | bitline contact of every cell | a 0.26 um square pad | pad widened to 0.31 by 0.30 um |
| M2.d, Metal2 area 0.144 um2 | bitline via stack of every cell | a 0.30 um square pad | pad of 0.35 by 0.50 um |
| V1.c1, Metal1 endcap on Via1 | bitline via stack and every strap via | 0.035 um on all four sides | 0.05 um on two opposite sides, via moved 25 nm off the contact |
| pSD.j, pSD to NFET gate 0.30 um | footer fingers under the tie row | 0.29 um from the tie's pSD | footer moved 0.1 um down |
| pSD.i, pSD over PFET gate 0.30 um | gate buffer driver PMOS | 0.18 um of pSD past the gate | pSD widened to 0.30 um |
| Act.d, Activ area 0.122 um2 | NWell tie of the gate buffer | a 0.30 um square | tie of 0.30 by 0.45 um |

The bitline stack sits where two rows share a contact. Its Metal1 pad can grow only along the row, because in the bottom row it lies 0.2 um from the VDD rail of the tie row. Its Metal2 pad keeps 0.25 um to the wordline tracks of both rows. The bitline track moved with the via, to 0.475 um from the cell edge.
