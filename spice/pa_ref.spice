* pa_ref: current-mode bandgap, the single bias reference of the PA

* 5T amplifiers, tail outside
* The loads run at the density of the nfet_01v8 sinks that OUT drives, so
* DP sits at OUT's level and the systematic offset stays small at every corner.
* 96/2 um inputs on loop 1, because the taps turn 1 mV of offset into 1.7 mV
* between A and B, and that offset sets most of VBG's spread under mismatch.
.subckt pa_ref_amp INP INN OUT TAIL VDD VSS
XIP DP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=1
+ ad=27.84 as=27.84 pd=192.58 ps=192.58
XIN OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=1
+ ad=27.84 as=27.84 pd=192.58 ps=192.58
XLP DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XLN OUT DP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends pa_ref_amp

* 16/2 um inputs for loop 2: enough gm to drive the large sinks on OUT2,
* and enough area to keep Y's offset under about 3 mV.
.subckt pa_ref_amp2 INP INN OUT TAIL VDD VSS
XIP DP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XIN OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XLP DP DP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XLN OUT DP VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends pa_ref_amp2

* The two loops are broken at OUT1/OUT1G and OUT2/OUT2G so that the ref
* bench can put a Tian probe in each; pa_ref ties them.
.subckt pa_ref_body EN IDRV IBIAS IDET ICMP VBG OUT1 OUT1G OUT2 OUT2G VDD VSS
* enable
XEI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XEI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Kick drive. ENK rises only after ENB has fallen and let go of the power-down
* pull-downs, and with a sharp edge of its own, so that no kick is drained
* away while EN's slow edge arrives from the logic.
XEK1 ENK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XEK2 ENK ENB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.3 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode biases
* Resistor-fed, and kicked from EN and ENB, so that they are up within a few
* nanoseconds of EN and do not wait for the core they serve.
XKNE KNS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRKN KNS VCN VSS sky130_fd_pr__res_high_po w=0.35 l=150
XNB VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XKP PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=2 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XRKP PCAS KPS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XKPK ENB PCAS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XKNK ENK VCN sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
XKPE KPS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* core mirror, 20 uA a unit
* Low-VT PMOS throughout, since a pfet_01v8 needs 1.2 V of V_SG at slow.
* The 4/1.5 um units run in triode under their cascodes, all at the same
* V_SD, at a far lower gm/I_D than the old 8/0.5 um units, so they match
* better at a gate area that the loops can still carry. The diode is two
* units, so that PG1's pole stays above loop 1's crossover.
* Every copy that sets an output is cascoded. The NMOS sinks are 10 uA
* nfet_01v8 units, which match about three times better than the PMOS.
XPC PCD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCC PG1 PCAS PCD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC2 PCD2 PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCC2 PG1 PCAS PCD2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
X2C1 C1 OUT1G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
X2C2 C1 OUT1G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
X2CC1 PG1 VCN C1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
X2C3 C1 OUT1G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
X2C4 C1 OUT1G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
X2CC2 PG1 VCN C1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
X2CC3 PG1 VCN C1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
X2CC4 PG1 VCN C1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA PAD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAC A PCAS PAD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB PBD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBC B PCAS PBD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* core, 1:8 small PNPs with split emitter resistors
* The amplifier compares the taps at 0.6 of V_EB, which leaves room for its
* tail at 1.62 V. R1/R0 = 5.5 makes I * R flat with the small PNP's V_EB.
* Small PNPs and 61 kohm branches keep node B fast, so the loop can cross
* near 30 MHz.
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W0p68L0p68
XR1A A TA VSS sky130_fd_pr__res_high_po w=1.41 l=95.4
XR1B TA VSS VSS sky130_fd_pr__res_high_po w=1.41 l=143.2
XR0 B E2 VSS sky130_fd_pr__res_high_po w=1.41 l=43.4
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W0p68L0p68
XR2A B TB VSS sky130_fd_pr__res_high_po w=1.41 l=95.4
XR2B TB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=143.2
XT1 T1 PG1 VDDS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XA1 TA TB OUT1 T1 VDD VSS pa_ref_amp
* 1.6 pF with a 2.3 kohm zero, for the slower PG1 and tap nodes of the
* larger devices. K1 kicks the node from EN to near its operating point,
* so the injector has little left to do.
XRZ1 OUT1 OUT1Z VSS sky130_fd_pr__res_high_po w=1.41 l=10
XC1 OUT1Z VSS sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XK1 ENK OUT1Z sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* bandgap voltage
* Two units into four 60 kohm in parallel, the geometry of the users' R_REF.
* VR and VF run at the same density with their bodies at their sources,
* which keeps P low enough for the cascoded copies at 1.62 V.
XPV1 PVD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV2 PVD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPVC1 P PCAS PVD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XPVC2 P PCAS PVD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XVR1 P P Q Q sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XVR2 P P Q Q sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XVR3 P P Q Q sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XVR4 P P Q Q sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XR3A Q VSS VSS sky130_fd_pr__res_high_po w=1.41 l=259.5
XR3B Q VSS VSS sky130_fd_pr__res_high_po w=1.41 l=259.5
XR3C Q VSS VSS sky130_fd_pr__res_high_po w=1.41 l=259.5
XR3D Q VSS VSS sky130_fd_pr__res_high_po w=1.41 l=259.5
XVF1 VDD P VBG VBG sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XVF2 VDD P VBG VBG sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XVS1 VSD OUT1G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XVS2 VSD OUT1G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XVSC1 VBG VCN VSD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XVSC2 VBG VCN VSD VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector and comparator sinks, half the core current each
XDT DTS OUT1G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XDTC IDET VCN DTS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XCM CMS OUT1G VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XCMC ICMP VCN CMS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* driver and bias current, VBG across n-diffusion
* res_generic_nd has the least sheet spread of the kit's resistors. Most of
* RA is 3 um wide, so its width hardly moves. RAN is narrow on purpose: the
* kit widens it at ss and narrows it at ff, which lifts I_Q at the slow
* corners by about 4 %. It sits on Y's side, so the wide part's junction
* capacitance is behind its 13 kohm. RB draws about 17 % of RA's current
* towards the CTAT emitter E3, which cancels RA's tc1.
XPQ E3 PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XRAN Y YN VSS sky130_fd_pr__res_generic_nd w=0.42 l=45.9
XRA YN VSS VSS sky130_fd_pr__res_generic_nd w=3 l=316
XRB Y E3 VSS sky130_fd_pr__res_high_po w=2.85 l=410
XT2 T2 PG1 VDDS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XA2 Q Y OUT2 T2 VDD VSS pa_ref_amp2
* 0.65 pF with a 7 kohm zero, kicked from EN like loop 1
XRZ2 OUT2 OUT2Z VSS sky130_fd_pr__res_high_po w=1.41 l=30
XC2 OUT2Z VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XK2 ENK OUT2Z sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* Loop 2's sinks, IBIAS and IDRV included, are 16/4 um for matching. Their
* gates load only OUT2, which the compensation loads anyway.
X2Y1 C2 OUT2G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
X2Y2 C2 OUT2G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
X2YC1 PG2 VCN C2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
X2YC2 PG2 VCN C2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPY PYD PG2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPYC PG2 PCAS PYD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XPO POD PG2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOC Y PCAS POD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XDR1 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XDR2 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XDR3 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XDRC1 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRC2 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XDRC3 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XBI1 BIS OUT2G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XBI2 BIS OUT2G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIC1 IBIAS VCN BIS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XBIC2 IBIAS VCN BIS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* QS runs at 1/8 of a unit. S stays high, and the injector keeps pulling
* OUT1 up, until V_EB of Q1 exceeds that of QS, that is until Q1 itself
* carries current. The injector is long, so its current is limited and the
* core does not overshoot far.
XPS ES PG1 VDDS VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XQS VSS VSS ES sky130_fd_pr__pnp_05v5_W0p68L0p68
XCS CD ES VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP CD CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCQ S CD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA S A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* keeps S high at zero current
XS0 S VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSN SB S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XSP SB S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIJ OUT1G SB IJS VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
* On a slow supply ramp with EN high there is no kick, and a mismatch of PA
* and PB can leave TB above TA with the PNPs off, so the amplifier holds
* OUT1 down against the injector. About 150 ns after enable a second, strong
* injector joins while S is still high. The delay keeps it out of the way on
* EN's edge, when the kick has done the work, and it is off once S falls.
XIJ2 OUT1G SB IJ2S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIJ2E IJ2S DLYB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDLN DLYB DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XDLP DLYB DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XDLE DLS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDLY DLS DLY VSS sky130_fd_pr__res_high_po w=0.35 l=400
XCDLY DLY VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XDDLY DLY ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIJE IJS ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* The uncascoded copies (amplifier tails, PQ, PS) hang from VDDS, so that
* their leakage is cut by a normal-VT switch at fast and 85 C.
XSUP VDDS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XDPG1 PG1 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPG2 PG2 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPC PCAS EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS S EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOUT1 OUT1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOUT1G OUT1G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOUT2 OUT2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDOUT2G OUT2G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDVCN VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDVBG VBG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_ref_body

.subckt pa_ref EN IDRV IBIAS IDET ICMP VBG VDD VSS
XB EN IDRV IBIAS IDET ICMP VBG OUT1 OUT1 OUT2 OUT2 VDD VSS pa_ref_body
.ends pa_ref
