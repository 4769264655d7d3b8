# Row template

Nivora cells sit in 3.33 um rows on a 0.48 um site, the frame of the kit's
sky130_fd_sc_hs family. We take the routing tracks of the OpenROAD sky130hs
platform unchanged, so a Nivora block routes with that platform's technology
LEF, tracks and RC files, and every pin falls on a grid the router already
uses. The drawing code and the LEF writer take their values from
`tcl/nivora/template.tcl`, and each value is given once below, beside the rule
it follows.

Rule names are those of the SkyWater SKY130 PDK documentation, SkyWater SKY130
Process Design Rules, Periphery Rules. Each rule is in the section named after
its group (li.3 under (li.-.-), ct.2 under (ct.-), n/psd.7 under (n/ psd.-)).
Magic's sky130A DRC prints some of them under other names (met1.2 for m1.2,
mcon.2 for ct.2, diff/tap.3 for difftap.3, nsd.5a for n/psd.5a). The kit's
KLayout deck numbers the implant rules the other way round (nsdm.1 is the
spacing and nsdm.2 the width), which is harmless because both are 0.38 um.
The latch-up rules LU.2 and LU.3 are not in the Periphery Rules. They come
from the latch-up checks in the DRC section of the kit's Magic technology
(sky130A).

## Frame

| item | value (um) | source |
|---|---|---|
| row height | 3.33 | sky130hs row |
| site | `nivora_site`, 0.48 x 3.33, CLASS CORE, SYMMETRY Y | sky130hs site |
| cell width | a whole number of sites | |
| origin | lower left corner of the boundary | |

Rows alternate in orientation, so two neighbouring rows share a rail and,
on the VPWR side, an nwell.

## Routing tracks

| layer | preferred direction | x pitch | x offset | y pitch | y offset | least pitch the rules allow |
|---|---|---|---|---|---|---|
| li1 | vertical | 0.48 | 0.24 | 0.37 | 0.185 | 0.34 (li.1, li.3) |
| met1 | horizontal | 0.37 | 0.185 | 0.37 | 0.185 | 0.28 (m1.1, m1.2) |
| met2 | vertical | 0.48 | 0.24 | 0.48 | 0.24 | 0.28 (m2.1, m2.2) |
| met3 | horizontal | 0.74 | 0.37 | 0.74 | 0.37 | 0.60 (m3.1, m3.2) |
| met4 | vertical | 0.96 | 0.48 | 0.96 | 0.48 | 0.60 (m4.1, m4.2) |
| met5 | horizontal | 3.33 | 1.85 | 3.33 | 1.85 | 3.20 (m5.1, m5.2) |

These are the sky130hs platform's `make_tracks` values. The kit's
sky130_fd_sc_hs library is not installed with sky130A here, but
OpenROAD-flow-scripts carries its platform, the only one on this machine with
a 0.48 x 3.33 um site. Reusing it spares us a platform of our own for the
block. Note that the
met5 offset is the platform's 1.85 um, not half the pitch.

A row holds nine met1 tracks. The first and last lie under the rails, which
leaves seven for pins and wiring.

## Rails

| item | value (um) | rules |
|---|---|---|
| VGND | met1 centred on the bottom edge, full cell width | m1.1 |
| VPWR | met1 centred on the top edge, full cell width | m1.1 |
| rail width | 0.48 (0.24 inside the cell) | m1.1 (0.14) |
| li1 beneath each rail | 0.17 wide, centred on the rail, full cell width | li.1 (0.17) |
| mcon | 0.17 x 0.17 on the rail centre line, one on every li1 x-track | ct.1 (0.17), ct.2 (0.19), ct.4 (0), m1.4 (0.03), m1.5 (0.06) |

The two half rails of neighbouring rows make one 0.48 um rail. Because the
mcons sit on the li1 x-tracks, abutted cells keep the same mcon pitch across
their shared edge. Other li1 in the cell must stay li.3 (0.17) clear of the
li1 rail unless it joins it.

## Pins and ports

| port | layer | placement |
|---|---|---|
| signal pins | li1 | covers at least one crossing of an li1 x-track with a met1 track, inside the li1 edge clearance |
| VPWR | met1 | the top rail |
| VGND | met1 | the bottom rail |
| VPB | nwell | label on the nwell, as in the kit's cells |
| VNB | pwell | label on the pwell, as in the kit's cells |

Ports are in the kit's order, signals first and then VPWR, VGND, VPB and VNB.
A signal pin shape must also meet li.6 (0.0561 um²), so a 0.17 um wide pin is
at least 0.33 um long. Logic cells never join VPB to VPWR or VNB to VGND.
Only tap_1 does, because the taps are separate cells.

## Wells and implants

| value | um |
|---|---|
| nwell edge (lower edge of the nwell, from the bottom edge) | 1.66 |
| overhang past the top and bottom edges, and nwell past the left and right edges | 0.19 |

| layer | lower edge | upper edge | left and right | rules met |
|---|---|---|---|---|
| nwell | nwell edge | top edge plus overhang | overhang past each edge | nwell.1 (0.84), nwell.2a (1.27) |
| nsdm | bottom edge less overhang | nwell edge | cell edges | n/psd.1 (0.38), n/psd.2 (0.38) |
| psdm | nwell edge | top edge plus overhang | cell edges | n/psd.1, n/psd.2 |
| hvtp, in cells with high-Vt pfets | nwell edge | top edge plus overhang | cell edges | hvtp.1 (0.38), hvtp.2 (0.38), hvtp.5 (0.265 um²) |

The nwell edge then bounds the devices.

| shape | clearance from the nwell edge | rule |
|---|---|---|
| n diffusion | 0.34 below | difftap.9 |
| p diffusion | 0.18 above | difftap.8 |
| n tap | 0.18 above | difftap.10 |
| p tap | 0.13 below | difftap.11 |

Rows that share VGND leave twice the nwell edge height between their nwells,
well above nwell.2a.

Magic writes nsdm, psdm and hvtp from the devices it finds. It grows diffusion
by 0.125 um and high-Vt pfets by 0.18 um and bridges gaps under 0.38 um, so
each cell's implant edges follow its own devices. Two such cells abutted or
flipped can meet with notches and slivers under n/psd.1, n/psd.2, hvtp.1 or
hvtp.2. The template therefore adds the full-width rectangles of the table as
the cell properties MASKHINTS_NSDM, MASKHINTS_PSDM and MASKHINTS_HVTP. Magic
merges each hint into the layer it writes, so every cell meets its neighbour on
the same implant edges in any flip. We never paint implant layers directly.

A cell without hvtp between two cells with it leaves a gap of at least one
site, which is above hvtp.2. A standard-Vt pfet next to an hvtp cell stays the
diffusion clearance plus poly.7 (0.25) from the shared edge, which is above
hvtp.4 (0.18).

tap_1 carries the opposite implants, because its p tap lies in the pwell half
and its n tap in the nwell half (n/psd.8, n/psd.9). Its psdm and nsdm are
inset by the overhang from the bottom and top edges, and the bands left there
carry the same implant as the logic cells' overhang, so a tap_1 next to a
logic cell in the neighbouring row meets no opposite implant. Both tap
implants stop n/psd.2 (0.38) short of the nwell edge, so that their corners
keep that spacing to the logic cells' implants across the side edges. The taps
must stay n/psd.7 (0.13) clear of the bands, which puts them at least 0.32
from the top and bottom edges, as in the kit's sky130_fd_sc_hd tap cell.

## Boundary

The cell boundary is the FIXED_BBOX property, from the origin to the cell
width and row height. From it Magic writes the boundary layer (prBoundary,
235/4) and, over every cell that contains a standard-cell FET, areaid.standardc
(81/4, areaid.sc in the rules). tap_1 contains no FET, so Magic writes no
areaid.standardc for it.

## Devices

Every device comes from Magic's sky130 gencell generators with a standard-cell
gate type, so it lies inside areaid.standardc.

| device | Magic type | extracted as | least W (um) | least L (um) | rules |
|---|---|---|---|---|---|
| nfet | scnfet | sky130_fd_pr__nfet_01v8, or sky130_fd_pr__special_nfet_01v8 below W 0.42 | 0.36 | 0.15 | difftap.2b, poly.1a |
| high-Vt pfet | scpfethvt | sky130_fd_pr__pfet_01v8_hvt | 0.42 | 0.15 | difftap.2, poly.1a |
| pfet | scpfet | sky130_fd_pr__pfet_01v8 | 0.42 | 0.15 | difftap.2, poly.1a |

difftap.2 (0.42) is the least channel width, and difftap.2b lowers it to 0.36
for every FET inside areaid.sc. The specification grants the narrower width to
nfets, so pfets keep 0.42. The CDL must name an nfet under 0.42 um as
sky130_fd_pr__special_nfet_01v8, because that is what Magic extracts.

## Abutment clearances

Shapes other than the rails and the well and implant rectangles keep half the
relevant spacing rule from the left and right edges, so any two cells abut
cleanly in any flip.

| shape | clearance from the left and right edges (um) | rule |
|---|---|---|
| diffusion and tap | 0.135 | half of difftap.3 (0.27) |
| poly | 0.105 | half of poly.2 (0.21) |
| li1 | 0.085 | half of li.3 (0.17) |
| met1 | 0.07 | half of m1.2 (0.14) |

The diffusion clearance also covers n/psd.7 (0.13) where tap_1's implants meet
a logic cell's opposite implants at a side edge.

## Taps

Logic cells hold no taps. tap_1 is one site wide and ties the nwell to VPWR
and the pwell to VGND through contacted taps (licon.16, nwell.4).

LU.2 requires every n diffusion to lie within 15 um of a p tap contact, and
LU.3 every p diffusion within 15 um of an n tap contact. tap_1 cells in a row
must therefore be under 30 um apart, and the first and last within 15 um of
the row ends.

Magic checks nwell.4, licon.16, LU.2 and LU.3 only in its full DRC style, and
a logic cell checked alone in that style will fail nwell.4, LU.2 and LU.3. The
kit's tapless sky130_fd_sc_hd__inv_1 shows exactly these three errors when
checked alone in drc(full) with Magic 8.3.629. The rules are met in a row that
contains tap_1.

In the routed block the flow places tap_1 every 14 um (`tapcell -distance
14`), so each row end lies within 15 um of a tap.

## Fill

fill_1 is one site with the rails, the nwell above `nwell_bottom`, the pwell
below it and the same implant hints as a logic cell, and it holds no device.
Any gap in a row can be closed with it, so the wells and implants run
unbroken from tap to tap. Like the kit's fill cells it labels VPB on the nwell
and VNB on the pwell, and the block's power grid joins them to VPWR and VGND.
