# MIM plate overlap in Magic's extraction

Magic's sky130A tech file gives metal4 over metal3 84.03 aF/um2 of overlap capacitance and 70.52 aF/um of fringe from a metal4 edge onto the metal3 beyond it (typical style). Magic applies both to the metal4 top plate of every cap_mim_m3_1 over its own metal3 bottom plate, and writes the sum as a wiring capacitor between the two plate nets, next to the MIM device. The kit's model of cap_mim_m3_1 (2.00 fF/um2 and 0.19 fF/um at typical) already holds the capacitance between the plates, so an extraction taken as Magic writes it counts that part of each MIM twice.

## Lone MIMs

layout/mim_probe.tcl draws lone MIMs with the kit's generator, as layout/rf_core.tcl draws those of the core, and extracts each one with the commands that signoff uses for the core (capacitance only, no threshold). Each single MIM is drawn twice. The drawn cell is the generator's own. In the plates cell we erase the metal4 and via3 of the bottom-plate contact, which leaves only the two plates. A scratch run confirmed that a round trip through GDS and a flattening, as signoff does, gives the same values. `make mim-probe` on commit 6839e28 gives the table below (build/mim_probe). The fourth column is the tech file's overlap over the whole MIM, and the fifth is what scripts/mim_overlap.py takes out of the extraction.

| probe | w by l | Magic between the plates | w l 84.03 aF/um2 | taken out | left |
|---|---|---|---|---|---|
| drawn_5_5 | 5 by 5 um | 2.614 fF | 2.101 fF | 2.397 fF | 0.217 fF |
| plates_5_5 | 5 by 5 um | 2.397 fF | 2.101 fF | 2.397 fF | 0.000 fF |
| drawn_10_10 | 10 by 10 um | 9.487 fF | 8.403 fF | 9.034 fF | 0.453 fF |
| plates_10_10 | 10 by 10 um | 9.034 fF | 8.403 fF | 9.034 fF | 0.000 fF |
| drawn_20_20 | 20 by 20 um | 35.838 fF | 33.612 fF | 34.913 fF | 0.925 fF |
| plates_20_20 | 20 by 20 um | 34.913 fF | 33.612 fF | 34.913 fF | 0.000 fF |
| drawn_30_30 | 30 by 30 um | 78.994 fF | 75.627 fF | 77.597 fF | 1.397 fF |
| plates_30_30 | 30 by 30 um | 77.598 fF | 75.627 fF | 77.597 fF | 0.001 fF |
| drawn_10_30 | 10 by 30 um | 28.180 fF | 25.209 fF | 26.510 fF | 1.670 fF |
| plates_10_30 | 10 by 30 um | 26.783 fF | 25.209 fF | 26.510 fF | 0.273 fF |
| drawn_30_10 | 30 by 10 um | 26.690 fF | 25.209 fF | 26.510 fF | 0.181 fF |
| plates_30_10 | 30 by 10 um | 26.237 fF | 25.209 fF | 26.510 fF | -0.273 fF |
| drawn_30_30x3 | 30 by 30 um, 3 units | 237.780 fF | 226.881 fF | 232.792 fF | 4.988 fF |

The generator insets the via under the top plate's metal4 by 0.2 um and draws 0.005 um of metal4 around it, so a w by l um MIM has (w - 0.39) by (l - 0.39) um of metal4 over its bottom plate. The plates alone fit 84.03 aF/um2 over that area and 33.13 aF/um along its edge to within 1 aF for every square. A least squares fit in scratch of the six single plates cells to terms in wl, w, l and a constant returns 84.030 aF/um2 for the area term, the tech file's own figure. The 33.13 aF/um is the mean over the four edges. The edge beside the bottom-plate contact, where the metal3 runs on to the contact, carries 53.6 aF/um and the other three carry 26.3 aF/um, which is why the 10 by 30 and 30 by 10 um plates differ by 0.55 fF. On a 30 um MIM the overlap is 77.6 fF, 2.6% above w l 84.03 aF/um2, and on a 5 um MIM it is 14% above, since the edge grows against the area. Against the kit's typical model the overlap adds 4.3% to a 30 um MIM and 4.4% to a 9 um one.

The drawn cells hold about 47 aF more than the plates alone for each um of the contact edge (1.40 fF on 30 um, 0.45 fF on 10 um). This is the metal4 sidewall between the top plate and the bottom-plate contact. A scratch run of the 30 um MIM with only its metal4 left gave 1.45 fF between those two shapes. It is real wiring that the kit's model does not hold, so the extraction keeps it, and so the "about 88 aF/um2" read off a drawn 30 um MIM (78.99 fF over 900 um2) is more than the overlap. The three-unit array holds 0.8 fF more than three lone units, from the metal4 straps that the generator draws between the top plates over the joined bottom plates, and that stays too.

Magic writes the w and l of a MIM as the extent of its layers in the frame of the extracted cell, not the generator's. In a scratch run the 10 by 30 um MIM turned by 90 degrees came out as w=30 l=10. The netlist therefore does not tell which edge of a rectangle faces the contact, and the extraction takes the mean fringe on every edge. That is exact for a square, and for a rectangle it is off by up to 13.7 aF for each um between w and l (0.27 fF on 10 by 30 um, the plates rows above). A long, narrow MIM whose contact faces a short edge could have less capacitance between its plates than is taken out, and the extraction then stops with an error rather than write a negative remainder. Every MIM of the core is square.

## What the extraction takes out

After `signoff extract`, scripts/mim_overlap.py reads each cap_mim_m3_1 line of build/extracted/rf_core.spice (top plate first, w and l in um). It sums 84.03 (w - 0.39)(l - 0.39) + 33.13 × 2 (w + l - 0.78) aF over the MIMs on each pair of plate nets and subtracts that from the capacitor between the two nets. It stops if that capacitor is missing or more than 0.01% below the sum, on a line that it cannot read, and on a cap_mim_m3_2, which we have not measured. The MIM devices and all other capacitors stay as Magic wrote them. scripts/merge_fingers.py then merges the fingers, and the channel simulates build/extracted/rf_core_merged.spice. tests/test_mim_overlap.py holds the probes' known answers (tests/cases/mim, copied from build/mim_probe) and checks the built core against Magic's extraction. The figures are for the typical extraction style, the only one that signoff extracts.
