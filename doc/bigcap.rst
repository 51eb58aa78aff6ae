BIGCAP, the floating loop filter
================================

The loop filter is one capacitor between the two control lines, so that a capacitor of half the value does the work of two grounded ones, as in "A 6.7-fF/um2 Bias-Independent Gate Capacitor (BIGCAP) With Digital CMOS Process and Its Application to the Loop Filter of a Differential PLL" (section IV). It is built from reversed pairs of nfet_01v8 gate capacitors, each in its own isolated p-well tied to its source/drain line through a deep n-well on vdd. One half has its gate on vcnt and its source, drain and p-well on vcntb, and the other half is the same device reversed. Each gate therefore sees only vd, never the common mode, and the pair's C-V is symmetric about vd = 0. Two grounded MIM capacitors of about 0.2 pF, one on each line, give the common mode its own pole for the CMFB.

We use minimum-length gates (l = 0.15 um). In depletion the intrinsic gate capacitance is only about 2.3 fF/um2, and the overlap and fringe capacitance, which hardly depend on bias, then carry most of the total. That share is what makes the short device flat: the reversed pair varies by 1.4 % over W at tt, against 5.3 % at l = 0.5 um and 6.6 % at l = 1 um.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vcnt
     - inout
     - control line to the NMOS starving gates, one plate of the floating capacitor
   * - vcntb
     - inout
     - control line to the PMOS starving gates, the other plate
   * - vdd
     - supply
     - deep n-well bias of both p-well pockets
   * - vss
     - supply
     - substrate, MIM bottom plates

Devices
-------

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Connection
   * - XnA, XnB
     - nfet_01v8
     - w = 5 um, l = 0.15 um, m = 130 each (195 um2 of gate in total)
     - gate on one line, source, drain and p-well on the other
   * - Cjpa, Cjpb
     - p-well to deep n-well junction
     - 396 um2, 81 um each, as 135 fF at 0.9 V reverse bias from the kit's pw2dn parameters (the kit's diode model returns non-physical currents at this area, see doc/failures.rst)
     - line to vdd
   * - Xdnw
     - deep n-well to substrate junction
     - 1045 um2, 182 um (estimate)
     - vdd to vss
   * - XcmA, XcmB
     - cap_mim_m3_1
     - 10 um x 10 um each
     - line to vss
   * - Cwa, Cwb
     - wire estimate
     - 10 fF each
     - line to vss

The junction areas assume one p-well pocket a side holding 130 fingers at a 0.46 um pitch, with 30 % added for taps and enclosure. They will be replaced by extracted values once the block is drawn.

C-V sweep
---------

``make cv`` runs benches/cv_sweep.py, which sweeps every single device in every body connection from vd = -1.2 to +1.2 V around VCM = 0.9 V at tt, ss_hot, ff_cold and the two crossings (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V). Capacitance is taken from an AC run at 1 MHz at each bias point, with one line driven and the current read on both. The tables are in doc/cv/ (cv_CORNER.csv for the curves, transitions.csv for the flanks) and the curves in doc/plots/cv.png. A device is said to change regime where its C-V has a flank, which is a peak of the slope. For the long devices (l = 4 um) the flanks are:

.. list-table::
   :header-rows: 1

   * - Connection
     - Flanks over the five corners (vd, V)
     - Inside W = +-0.25 V
   * - nfet, body on the substrate
     - inversion at +0.45 to +0.60
     - no, but little floats between the lines (0.1 to 1.4 fF/um2, rising towards the flank at the hot corners) and most of the gate goes to the substrate
   * - nfet, p-well on its source/drain line
     - accumulation at -0.68 to -0.88, inversion at +0.30 to +0.48
     - no, depletion across W at every corner
   * - nfet, p-well on its gate line
     - forward p-well junction from +0.23 (ff_hot) and +0.25 (ss_hot)
     - yes at both hot corners
   * - pfet, n-well on its source/drain line
     - accumulation at +0.03 (ss_cold), +0.05 (ff_cold), +0.15 (tt), +0.28 (ss_hot), +0.30 (ff_hot)
     - yes at tt and both cold corners
   * - pfet, n-well on its gate line
     - forward n-well junction below -0.58
     - no, but the floating part is junction and overlap only (0.3 to 1.0 fF/um2)
   * - pfet, n-well on vdd
     - inversion below -0.90
     - no, but only overlap floats between the lines (under 0.12 fF/um2)

At l = 0.15 um the nMOS inversion flank moves out to +0.50 V (ff_hot) and beyond, so the chosen device keeps at least 0.25 V of margin outside W at every corner. Only the nMOS in a p-well on its own line and the pMOS in an n-well on its own line give a useful floating capacitance, and neither depends on the common mode. VCM = 0.9 V and W = +-0.25 V therefore stand as they are. Note that W could widen to about +-0.35 V before the pair passes 5 % at any corner.

Sweep of the pMOS share
-----------------------

The paper (sections II and III) cancels the bend of one pair with a pMOS pair that bends the other way. In this kit both pairs bend the same way inside W, because both sit in depletion with their curvature upwards, so the sum only averages the two. doc/cv/x_sweep.csv and doc/plots/x_sweep.png give the floating linearity over W for x (pMOS gate area against nMOS gate area) from 0 to 40 %:

.. list-table::
   :header-rows: 1

   * - l = 0.15 um
     - x = 0
     - x = 15 %
     - x = 20 %
     - x = 25 %
   * - tt
     - 1.43 %
     - 1.39 %
     - 1.37 %
     - 1.36 %
   * - ss_hot
     - 2.17 %
     - 2.22 %
     - 2.24 %
     - 2.25 %
   * - ff_cold
     - 0.90 %
     - 0.84 %
     - 0.83 %
     - 0.81 %
   * - ss_cold
     - 0.83 %
     - 0.81 %
     - 0.80 %
     - 0.79 %
   * - ff_hot
     - 2.26 %
     - 2.37 %
     - 2.40 %
     - 2.43 %

A share of 15 to 25 % gains 0.04 to 0.07 points at tt and loses up to 0.17 points at ff_hot, and the pMOS crosses its accumulation flank inside W at tt and at both cold corners. We therefore use x = 0. At l = 0.5 and 1 um the pMOS makes the linearity worse at tt and the cold corners as well.

Results
-------

The cap bench (benches/cap.py) measures the block as drawn in circuits/bigcap.spice at 21 points across W. The floating capacitance comes from the current on the undriven line, so the grounded parts are excluded from the linearity. The differential capacitance that the loop sees is the floating value plus a quarter of the two lines' grounded capacitance (half of each line's). The crossings are run by the generator with the kit's own corner sections and are in doc/cv/bigcap.csv with the rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Linearity over W
     - Over +-vlock
     - C diff at vd = 0
     - C diff over W
     - Floating
     - Grounded a line
     - Area against MIM
   * - tt
     - 1.43 %
     - 0.86 %
     - 1.307 pF
     - 1.307 to 1.339 pF
     - 1.131 pF
     - 0.351 pF
     - 8.6 %
   * - ss_hot
     - 2.17 %
     - 1.36 %
     - 1.329 pF
     - 1.329 to 1.379 pF
     - 1.122 pF
     - 0.415 pF
     - 9.7 %
   * - ff_cold
     - 0.90 %
     - 0.53 %
     - 1.300 pF
     - 1.300 to 1.321 pF
     - 1.156 pF
     - 0.288 pF
     - 7.5 %
   * - ss_cold
     - 0.83 %
     - 0.50 %
     - 1.302 pF
     - 1.302 to 1.321 pF
     - 1.116 pF
     - 0.372 pF
     - 8.8 %
   * - ff_hot
     - 2.26 %
     - 1.43 %
     - 1.336 pF
     - 1.336 to 1.390 pF
     - 1.172 pF
     - 0.327 pF
     - 8.3 %

The specification's limits are 5 % at tt and 10 % at every corner, so the block meets them with wide margin. The differential capacitance is lowest at vd = 0, because the pair bends upwards.

The area ratio compares the drawn gate area of the floating capacitor (W x L of every gate, 195 um2) with the drawn top-plate area of two grounded cap_mim_m3_1 capacitors, each twice the mean floating value, at that corner's MIM density (about 2260 um2 in total at tt). It leaves out diffusion, taps and well spacing. With 260 fingers at a 0.46 um pitch and 30 % for taps, the array's footprint is about 780 um2, or 1.5 fF/um2 of floating capacitance, which is less than the MIM's own density. The saving on footprint (about a third of the twin MIMs) comes from the floating connection, which needs a quarter of the capacitance, and not from the gate's density.

Notes
-----

The p-well junctions put about 0.13 pF from each line to vdd. Supply noise therefore reaches both lines equally, as common mode that the CMFB must hold. The grounded capacitance a line (0.29 to 0.42 pF over the corners) is what the CMFB's common-mode pole sees. Every figure here is from the schematic; the block is not drawn yet.
