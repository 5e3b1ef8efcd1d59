* pa_bias: replica bias of the output stage, with power-down clamps

.subckt pa_bias EN IREF G CAS VDD VDD_PA VSS
* enable inverter
XMI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, 20 uA drawn from this diode by pa_ref
* L = 1 um on the reference and its copies: at 0.5 um the small reference's
* threshold mismatch alone moved I_Q by about 2.5 % (one sigma), now 1.5 %.
XMPR IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* IREF to VDD when off, so every PMOS mirror is cut
XMPU IREF EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Kick on wake. ENB's fall pulls IREF most of the way to its level at once,
* because 20 uA alone takes about 15 ns to slew the mirror gates there.
XCK ENB IREF sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* gate replica: M1A is 1/100 of M1, diode-connected, so VG is the gate
* voltage of that density with the drain at VG. About 435 uA rather than 360,
* because the single-finger M1A runs about 10 % above its share of M1, and
* M1's drain sits about 0.14 V below VG.
XMPA VG IREF VDD VDD sky130_fd_pr__pfet_01v8 w=87 l=1 nf=8
+ ad=12.6 as=14.1 pd=98 ps=109
XM1A VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6

* gate feed, 0.5 kohm: light on the driver, and G recovers from the driver's
* wake step through C_c within about 15 ns
XRB VG G VSS sky130_fd_pr__res_high_po w=2 l=3

* cascode replica: M1B is a diode like M1A, so XB sits at VG whatever small
* error the CAS current has, and the diode M2B puts CAS one cascode V_GS above
* it. M2B runs at about half of M2's current density, so CAS, and with it V_X,
* sit lower than a matched replica would put them. CAS is a trade. While the
* drain swings high M1 is off and X rises to CAS less M2's threshold, which must
* stay under 1.8 V into a VSWR 3:1 antenna (1.76 V at fast with 22 um, rugged
* bench). At the current peak X falls until M1 leaves saturation, and at 85 C
* that sets P1dB, about 0.15 dB for every 20 mV of CAS.
XM2B CAS CAS XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=22 l=0.5 nf=3
+ ad=4.25 as=4.25 pd=31.3 ps=31.3
XM1B XB XB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6

* About 330 uA into CAS from VDD_PA, through a 100 uA turnaround (5 x the
* reference). The 1 um mirror keeps the CAS current within 6 % from 3.0 to
* 3.6 V of VDD_PA, where a 0.5 um one moved it 15 % and took CAS 46 mV lower
* at the low supply, where P1dB needs it. The turnaround is twice what the
* mirror needs, so that PC slews across the longer gates within the wake.
XMPN NR IREF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
+ ad=2.9 as=4.35 pd=23 ps=34.5
XMNR NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
XMNS NS1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
* thick cascode keeps VDD_PA off the thin mirror device
XMNK PC VDD NS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
XMPC PC PC VDD_PA VDD_PA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4
+ ad=5.8 as=8.7 pd=41.2 ps=61.8
XMPO CAS PC VDD_PA VDD_PA sky130_fd_pr__pfet_g5v0d10v5 w=144 l=1 nf=16
+ ad=20.9 as=23.2 pd=162 ps=180

* power-down clamps
XMCG G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCV VG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* CAS park. A thick PMOS to ground, on while EN is low, lets CAS down only to
* its own V_T (about 1.2 V), so the wake has half the swing to slew. It also
* holds CAS there while VDD is absent, since EN is then low too, and it is
* off in transmit because CAS sits less than a V_T above EN. M1's drain
* stays under 0.6 V in every case.
XMPK CAS EN VSS VDD_PA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=42.9 ps=64.4
XMCN NR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_bias
