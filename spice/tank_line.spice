* ------------------------------------------------------------------------------
* tank_line.spice  lumped differential line with seven strip groups
* ------------------------------------------------------------------------------
*
* The line is two TopMetal1 conductors, 82.7 um wide at 8.80 um spacing and
* 994 um long, shorted to VDD at the far end. Strips 1 um wide at 1 um
* spacing cross under each conductor on Metal1 to Metal4, odd layers shifted
* by 1 um. Strip columns are dealt to the seven groups in turn (71 columns
* each), so every group spans the whole line and all steps are equal. Each
* strip is cut between the conductors into a P half and an N half.
*
* Stack from the SG13G2 Process Specification, section 1.1 (oxide
* permittivity 4.1), section 2.16 (layer thicknesses) and section 2.13
* (substrate resistivity 50 ohm cm):
*
*   TopMetal1 to Metal4     TILDTM1 + TMET5 + TILD4     1.88 um   19.3 aF/um2
*   TopMetal1 to Metal3     adds TMET4 + TILD3           2.91 um   12.5 aF/um2
*   Metal1 to silicon       TILD0 + STI                  1.04 um   34.9 aF/um2
*   Metal2 to silicon       adds TMET1 + TILD1           2.00 um   18.2 aF/um2
*
* Metal4 strips take half of the conductor area and Metal3 strips the other
* half, so a group half couples 15.9 aF/um2 over 11743 um2, or 187 fF. The
* line voltage rises linearly from the tap, so the coupling referred to the
* terminals is one third of that, 62.2 fF. Metal1 and Metal2 face the
* silicon with 26.5 aF/um2 (311 fF), but the substrate relaxes near 3 GHz
* and acts as a dielectric at 12 GHz. Its capacitance to the tie ring beside
* the line, about 0.1 fF per um of line shared by seven groups (14.2 fF),
* is in series, which leaves 13.6 fF to VSS.
*
* Inductance of coplanar strips, mu0 K(k) / K(k') with k = s / (s + 2w) =
* 0.0505, is 0.452 nH/mm, or 0.449 nH differential. The series loss sets
* Q = 12 at 12 GHz. The self capacitance of the conductors is about
* 0.02 fF/um, and their mutual capacitance, which goes as 1 / L' at the
* same dielectric, 0.0261 fF/um. Both are referred to the terminals in the
* same way.
*
* The conductors are 82.7 um wide so that each strip group couples more,
* because the band step grows as the square of that coupling while the
* switch capacitance stays put. The 8.80 um gap sets the inductance that
* centres the bands on the drawn core, whose wiring and strip switches add
* fixed capacitance at the tank and source nodes.

.subckt tank_line TP TN VDD VSS
+ S1P S2P S3P S4P S5P S6P S7P S1N S2N S3N S4N S5N S6N S7N
+ params: inoise=-1 nstep=2p

* ------------------------------------------------------------------ line
.param lhalf = 0.2244n
.param rhalf = 1.410

L1      TP      LP      {lhalf}
R1      LP      VDD     {rhalf}
L2      TN      LN      {lhalf}
R2      LN      VDD     {rhalf}

* ------------------------------------------------------------------ line noise
* Devices are silent in transient, so the line carries its own noise as a
* seeded current across its terminals. inoise is its density in A per root
* Hz; -1 takes the thermal noise of the line loss, 4kT over the parallel
* resistance Q wL of the differential line at 12 GHz, at -40 C. The cold
* end keeps the source below the circuit's own noise at every corner, so
* no start-up time is flattered. It is also the input source that a
* start-up bench refers the .noise output to, and its AC magnitude holds
* the density so that a bench can read it back.
.param wl        = {2 * 3.14159265 * 12e9 * 2 * lhalf}
.param rparallel = {wl * wl / (2 * rhalf)}
.param density  = {inoise < 0 ? sqrt(4 * 1.380649e-23 * 233.15 / rparallel) : inoise}
Inoise  TP      TN      dc 0 ac {density} trrandom(2 {nstep} 0 {density / sqrt(2 * nstep)} 0)

Xself1  TP      VSS     cparasitic  c=6.6f
Xself2  TN      VSS     cparasitic  c=6.6f
Xmutual TP      TN      cparasitic  c=8.6f

* ------------------------------------------------------------------ strips, P half
Xc1p    TP      S1P     cparasitic  c=62.2f
Xc2p    TP      S2P     cparasitic  c=62.2f
Xc3p    TP      S3P     cparasitic  c=62.2f
Xc4p    TP      S4P     cparasitic  c=62.2f
Xc5p    TP      S5P     cparasitic  c=62.2f
Xc6p    TP      S6P     cparasitic  c=62.2f
Xc7p    TP      S7P     cparasitic  c=62.2f

Xs1p    S1P     VSS     cparasitic  c=13.6f
Xs2p    S2P     VSS     cparasitic  c=13.6f
Xs3p    S3P     VSS     cparasitic  c=13.6f
Xs4p    S4P     VSS     cparasitic  c=13.6f
Xs5p    S5P     VSS     cparasitic  c=13.6f
Xs6p    S6P     VSS     cparasitic  c=13.6f
Xs7p    S7P     VSS     cparasitic  c=13.6f

* ------------------------------------------------------------------ strips, N half
Xc1n    TN      S1N     cparasitic  c=62.2f
Xc2n    TN      S2N     cparasitic  c=62.2f
Xc3n    TN      S3N     cparasitic  c=62.2f
Xc4n    TN      S4N     cparasitic  c=62.2f
Xc5n    TN      S5N     cparasitic  c=62.2f
Xc6n    TN      S6N     cparasitic  c=62.2f
Xc7n    TN      S7N     cparasitic  c=62.2f

Xs1n    S1N     VSS     cparasitic  c=13.6f
Xs2n    S2N     VSS     cparasitic  c=13.6f
Xs3n    S3N     VSS     cparasitic  c=13.6f
Xs4n    S4N     VSS     cparasitic  c=13.6f
Xs5n    S5N     VSS     cparasitic  c=13.6f
Xs6n    S6N     VSS     cparasitic  c=13.6f
Xs7n    S7N     VSS     cparasitic  c=13.6f

.ends tank_line
