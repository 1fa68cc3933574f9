.subckt preamp inp inn nbias mute outp outn vdd vss

* RECEIVE DAMPING
XRDP inp cm vss sky130_fd_pr__res_high_po W=12 L=0.6 $ 51 ohm with its head, so 102 ohm across the winding damps it to Q of about 0.7
XRDN inn cm vss sky130_fd_pr__res_high_po W=12 L=0.6 $ matched to XRDP

* INPUT COMMON MODE
XRCT vdd cm vss sky130_fd_pr__res_xhigh_po W=0.35 L=2.85 $ 21 kohm, divider top
XRCB cm vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=5.5 $ 40 kohm, puts cm at 0.66 vdd so the tail keeps 0.27 V at slow
XCCM vss cm vss vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ about 170 fF of gate holds cm

* INPUT PAIR
XM1 outn inp tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ 5.8 mS at 560 uA, minimum L for bandwidth
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ matched to XM1
XM3 tail nbias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 $ 1.2 mA from nbias at 10 uA/um

* LOADS
XRLP vdd outp vss sky130_fd_pr__res_high_po W=2 L=4.9 $ 1 kohm with its head, gain 4 and 4 GHz into both integrators
XRLN vdd outn vss sky130_fd_pr__res_high_po W=2 L=4.9 $ matched to XRLP

* WIRING
Cw1 cm vss 2f
Cw2 tail vss 2f
Cw3 outp vss 3f
Cw4 outn vss 3f
.ends preamp
