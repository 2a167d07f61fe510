* ============================================================================
* donestep_routes.spice   Estimated routes between the drawn cells
* ============================================================================

* Lengths from the floorplan of tools/floorplan.py at 0.2 fF/um. X runs between
* grounded shields, so its load is to VSS and no coupling is entered. The
* analog top and every bench that wires the cells itself take this one copy.

.subckt donestep_routes VSS XP XN AOP AON VTOP VREFP VREFN TRACK RESAMPLE
+ BPP0 BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPN0 BPN1 BPN2 BPN3 BPN4 BPN5 BPN6

Cr_xp       XP       VSS  52f   $ 262 um, DAC to switch, network and comparator
Cr_xn       XN       VSS  52f   $ 258 um, as XP
Cr_aop      AOP      VSS  67f   $ 337 um, amplifier to DAC resample gates
Cr_aon      AON      VSS  45f   $ 224 um, as AOP
Cr_vtop     VTOP     VSS  30f   $ 153 um, divider to network
Cr_vrefp    VREFP    VSS  76f   $ 380 um, pin to DAC, switch and network
Cr_vrefn    VREFN    VSS  78f   $ 391 um, as VREFP
Cr_track    TRACK    VSS  84f   $ 421 um, pin to DAC and switch
Cr_resample RESAMPLE VSS  84f   $ 421 um, pin to DAC and switch

* bottom-plate lines, switch to DAC
Cr_bpp0     BPP0     VSS  28f   $ 142 um
Cr_bpp1     BPP1     VSS  28f   $ 142 um
Cr_bpp2     BPP2     VSS  28f   $ 141 um
Cr_bpp3     BPP3     VSS  29f   $ 144 um
Cr_bpp4     BPP4     VSS  28f   $ 142 um
Cr_bpp5     BPP5     VSS  30f   $ 150 um
Cr_bpp6     BPP6     VSS  28f   $ 139 um
Cr_bpn0     BPN0     VSS  40f   $ 202 um
Cr_bpn1     BPN1     VSS  40f   $ 202 um
Cr_bpn2     BPN2     VSS  40f   $ 202 um
Cr_bpn3     BPN3     VSS  40f   $ 202 um
Cr_bpn4     BPN4     VSS  39f   $ 196 um
Cr_bpn5     BPN5     VSS  37f   $ 186 um
Cr_bpn6     BPN6     VSS  45f   $ 224 um

.ends donestep_routes
