.. ------------------------------------------------------------------------------
.. ota_layout.rst           drawn OTA core: floorplan, matching, results
.. ------------------------------------------------------------------------------

OTA core layout
===============

1 Floorplan
-----------

The drawn OTA is the whole of subcircuit ota in spice/ota.spice, with its two
gain boosters and the CMFB capacitors. It measures 200.6 um by 242.2 um
(48,600 um2 of bounding box). layout/ota.py places one-finger PCells of the
kit's SG13_dev library (nmos, pmos, rppd, cmim) and draws the wiring, ties and
wells itself. `make layout` writes build/layout/ota.gds, and `make layout-png`
draws doc/ota_layout.png from it.

The blocks stand side by side, from left to right as in the following table.

=========  ====================================================================
Block      Rows, bottom to top
=========  ====================================================================
boost_n    sinks, NMOS cascodes, PMOS cascodes, PMOS loads, tail source,
           PMOS inputs in their own n-well
bias       bias NMOS, control inverters and clamps, bias resistors,
           PMOS control, PMOS bias mirror
core       tail source, input pair (two rows in their own n-well), sinks (three
           rows), NMOS cascodes, CMFB NMOS switches and clamps, CMFB capacitors,
           booster sense resistors, CMFB PMOS switches, PMOS cascodes, PMOS
           sources
boost_p    NMOS tail, tail cascode and inputs, NMOS loads, NMOS cascodes,
           PMOS cascodes, PMOS sources
=========  ====================================================================

2 Rows and wiring
-----------------

Each row holds one device type. Its fingers abut, so that neighbours share a
diffusion column wherever their nets agree, and a new island starts where
they do not. Fingers under 0.3 um never share, because the PCell widens their
diffusion ends. Every row ends in a dummy finger on each side, with gate,
source and drain on the row's rail. A tie strip runs under each row, and a
second one above the gate straps of rows taller than 18 um, for the 20 um
latch-up distance. A row whose two ends are mirror images with the halves
exchanged, with common devices between them, is drawn as an exact mirror
image: the left end is laid out finger by finger and the right end copies it
about the row's centre.

Gate straps (Metal1 under Metal2) lie above the devices and diffusion tracks
(Metal2) below them. Every strap and track runs into a Metal3 trunk at the
side of its block. Nets of the n half (outn, foldn, ngaten and the like) have
their trunks in the channel on the right, innermost, and those of the p half
mirror them on the left. The trunks of common nets lie outside the p half's,
and a vss shield trunk lies outside each half's. The wires of common nets run
on across the right channel to past its shield, so that they cross the n
half's trunks as they cross the p half's, and every trunk of a half runs as
far up and down as its image.

The wires of a row are stacked in levels: the p half's, then the common
nets', then the n half's in mirrored order. Where the two halves need levels
of their own, a rail wire closes each end of the stack (a rail track over
the tracks, above the tie strip under them, and the dummies' strap under the
straps, a rail strap over them), and a common middle of more than one net
gets a rail level on either side, so that the outermost wire of each half has
the rail beside it. Alternate rows swap which half lies nearer the devices.
Where the columns of one half all lie left of the centre and those of the
other mirror them on the right (the CMFB switches, the sense resistors, the
CMFB capacitors, the booster cascodes and loads), the two nets share a level.

Metal4 lines in a band under the blocks join the trunks of nets that leave a
block: the supplies and common nets first, then the halves' lines between
two vss shield lines, the p half's first and the n half's in mirrored order.
The line of a half runs as far as its image's, because the blocks that it
joins differ in width. The capacitor plates reach their tracks through Metal5
stubs on the outer edge of each capacitor, the top plates by way of TopVia1
landings under the capacitors.

3 Matching
----------

The matching choices are these:

* The input pair is interleaved over two rows in units of two fingers around
  a shared tail column (A A B B ... B B in each row, its own mirror image with
  the halves exchanged), with dummies at both ends, in an n-well of its own
  tied to the tail.
* Sinks, sources and cascodes of the two halves alternate in units of two
  fingers. Each row is mirror-symmetric about the block axis with the halves
  exchanged. The CMFB sinks (M6, M7) are spread among the main sinks (M4, M5)
  over three rows, and devices of paired rows are drawn with an even finger
  count (M4 and M5 as 38 fingers of 9.74 um for 370 um).
* In the boosters the common-mode branch device sits at the centre of each
  row, with the two halves on either side. The power-down clamps of the
  booster outputs (MD4, MD5, MD9, MD10) sit at the two ends of their rows in
  the bias block.
* The CMFB capacitors form the row C3 C1 C2 C4, mirror-symmetric, so that C1
  matches C2 and C3 matches C4. No dummy capacitors are drawn.
* The wiring of the two halves is matched as well as the devices (section 2).
  The tracks of the two halves keep an extra pitch between them where they
  meet.

The wiring capacitance of each pair of nets in Magic's extraction (each net's
coupling capacitors added up, to every other net and to the substrate) is
given in the following table. The single rows of the cascodes, sources and
loads cannot swap their halves' track order, so the outputs, loads and fold
nodes keep a few femtofarads of difference, nearly all of it to the supplies.

=============  ===========  ===========
Pair           p half (fF)  n half (fF)
=============  ===========  ===========
inp, inn       21.40        21.41
outp, outn     99.70        100.82
foldp, foldn   142.90       141.20
loadp, loadn   60.14        62.47
ngatep, -n     89.44        92.15
pgatep, -n     89.44        87.60
nsensep, -n    63.78        63.70
psensep, -n    59.22        58.58
cmoutp, -n     23.90        23.90
cmswp, -n      13.87        13.87
=============  ===========  ===========

4 Sizes
-------

The script reads every device, net and size from spice/ota.spice. Its plan()
table only says which devices go in which row and in what order. A device
that the plan leaves out, or whose finger count the plan does not place,
stops the script with the device's name. The script was run with every width
scaled by 0.5 and by 1.5, and with NMOS widths scaled by 1.4, PMOS widths by
0.6 and M4, M5 at 41 fingers; each layout passed DRC and LVS
(`signoff run signoff/ota.toml --only drc,lvs`).

5 Verification
--------------

The results of `signoff run signoff/ota.toml` on the layout as committed are
given in the following table.

==========  =====================================================================
Check       Result
==========  =====================================================================
drc         no violation in the kit's KLayout decks (density and antenna
            rules not run)
lvs         102 devices (parallel fingers merged) and 12 ports match
pex         2,598 fF of wiring capacitance; wire resistance is not extracted
spec        ota_dc_gain met on the extracted netlist, 86.25 dB at slow
faults      ota_layout_input_well is caught by lvs
==========  =====================================================================

The same run gave the following ota_ac figures for the extracted OTA.

==========  ================  ==============
Corner      DC gain           UGF
==========  ================  ==============
tt          90.57 dB          120.4 MHz
slow        86.25 dB          103.2 MHz
slow_cold   93.33 dB          168.4 MHz
fast        92.95 dB          141.4 MHz
==========  ================  ==============

The comparisons below were made on an earlier state of the OTA (83.8 dB at
slow), before at least the booster change of design note 2.21 and the matched
wiring of section 2. The extracted and schematic OTA in bench ota_ac compared
as in the following table (signoff sim, four corners, schematic with its
estimated wire loads).

==========  ================  ================  ==============  ==============
Corner      DC gain extr.     DC gain schem.    UGF extr.       UGF schem.
==========  ================  ================  ==============  ==============
tt          88.7 dB           88.7 dB           126.6 MHz       143.0 MHz
slow        83.8 dB           83.8 dB           110.9 MHz       126.6 MHz
slow_cold   92.2 dB           92.1 dB           175.2 MHz       214.4 MHz
fast        91.7 dB           91.7 dB           147.9 MHz       166.1 MHz
==========  ================  ================  ==============  ==============

The unity-gain frequency falls by 11 to 18 %. With every extracted wiring
capacitor taken out of the deck by hand, the extracted OTA gave 139.3 MHz at
tt, so most of the loss is the wiring. The outputs carry 82 to 86 fF each,
the fold nodes 125 to 144 fF and the booster outputs 69 to 85 fF.

In ota_loop at tt (signoff sim with signoff/poicyc.toml) the extracted OTA gave
phase margins of 72.7 degrees (residue loop), 92.4 degrees (CMFB) and 63.0
degrees (boosters), against 74.3, 93.1 and 64.4 degrees for the schematic.

In ota_startup at tt the extracted OTA settled in 0.45 us to an output common
mode of 0.563 V, against 0.45 us and 0.550 V for the schematic. The 13 mV are
the charge that the wiring of the switched-capacitor CMFB nodes shares each
cycle.

6 Estimated wire loads
----------------------

The schematic of the OTA holds devices only, so that it can be compared with
the layout. Its estimated wire loads are the subcircuit ota_wires in
spice/ota_wires.spice, which the stage and the OTA benches place beside each
OTA and which reaches the inner nets through the instance (xota.foldp). That
file is included in the simulation header, ahead of the cells, and sets
ota_wire_loads to 0. spice/ota.spice sets it to 1 after that, so the loads
count where the schematic is simulated and are zero where the extracted OTA,
which carries no such card, stands in its place.

7 Netlist of the converter benches
----------------------------------

Magic writes each drawn finger as a transistor of its own, 445 in all, and
the converter benches spent most of their time evaluating them (design note
2.22). `make layout` therefore also writes build/layout/ota_merged.spice:
`signoff extract signoff/ota.toml ota`, then layout/merge_fingers.py, which
writes each set of identical parallel transistors (same model, size, junction
areas and perimeters, and nets) as one transistor with m, and leaves out
dummies with all four terminals on one net: 104 transistors, every wiring
capacitor and resistor segment kept. signoff/poicyc.toml names it as the
OTA's extracted netlist; signoff/ota.toml keeps Magic's netlist as it is, and
ota_ac gives the same figures on both (design note 2.22). `make layout-gds`
draws the GDS alone, which the layout fault of signoff/ota.toml uses, because
its LVS mismatch stops the extraction.
