* pudvane_bias: current-mirror bias and input common mode
.subckt pudvane_bias vdd vss ibias vbp vbn vbg vcm

* reference diode
* W=4 L=1: the unit that every NMOS mirror in the slicer ratios to, 20 uA at 5 uA per square
XMREF ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The diode voltage reaches the mirror gates through 5 kohm so that noise on the ibias pin is
* filtered by the gate load before it reaches the tails. Gate loads draw no DC, so vbn equals the diode voltage.
* 5 kohm at w=0.5: about 46 squares of 48 ohm, drawn as two segments of 23 um in series
XRVBN ibias vbn sky130_fd_pr__res_generic_po w=0.5 l=46

* vbp branch, 40 uA
* two repeated reference units, so that the ratio of 2 matches unit by unit
XMNP1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W=80 L=1: the preamp tail divided by 12.5, in the tail's 10 um fingers so that the ratio holds
XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* vbg branch, 20 uA
* half of the vbp diode, 20 uA
XMPG vbg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* W=40 L=2 nf=4: half of a gate-network sink, finger for finger, 1 uA per square keeps it near weak inversion
XMNG vbg vbg vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* vcm replica, 20 uA
* 13 kohm drops 0.26 V, which leaves the preamp tail 80 mV over its Vdsat at ff_hot, where poly is low
* drawn as a serpentine of six 20 um segments in series
XRCM vdd cmtop sky130_fd_pr__res_generic_po w=0.5 l=120
* W=15.5 L=0.35: the input device scaled by 20/240, body on its own source like the input pair.
* One finger tracks the input pair's 10 um fingers better than two of 7.75 um
XMPCM vcm vcm cmtop cmtop sky130_fd_pr__pfet_01v8 w=15.5 l=0.35 nf=1 ad=4.495 as=4.495 pd=31.58 ps=31.58
* reference unit, 20 uA
XMNCM vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm decoupling
* A PMOS gate capacitor to vdd is used because vdd - vcm is 0.2 V plus one PMOS Vsg at every
* corner, so its channel stays inverted. An NMOS gate to vss at vcm (0.24 V at ss_cold) is barely
* inverted and falls to a third of its capacitance there. Tying it to vdd also keeps vcm moving
* with vdd, as the input pair's n-well does.
* two W=20 L=6 halves, 1.4 to 1.7 pF over the corners
XMCM1 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMCM2 vdd vcm vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

.ends pudvane_bias
