* pa_ref: current-mode bandgap, the single bias reference of the PA

* 5T amplifier with low-VT PMOS inputs, which still leave the tail in
* saturation with the inputs at 0.36 V (fast) to 0.49 V (slow). Large
* inputs and loads, because the core multiplies the offset by about 8.
.subckt pa_ref_amp INP INN OUT PG VDD VSS
XT TAIL PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XIP DP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XIN OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
XLP DP DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN OUT DP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pa_ref_amp

* The two loops are broken at OUT1/OUT1G and OUT2/OUT2G so that the ref
* bench can put a Tian probe in each; pa_ref ties them.
.subckt pa_ref_body EN IDRV IBIAS IDET ICMP VBG OUT1 OUT1G OUT2 OUT2G VDD VSS
* enable
XEI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XEI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode biases
* Resistor-fed, so that they are up as soon as EN rises and do not wait for
* the core they serve.
XKNE KNS ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRKN KNS VCN VSS sky130_fd_pr__res_high_po w=0.35 l=400
XNB VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=4 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XKP PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XRKP PCAS KPS VSS sky130_fd_pr__res_high_po w=0.35 l=300
XKPE KPS EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* core mirror, 5 uA a unit
* Low-VT PMOS throughout: a plain pfet_01v8 needs 1.2 V of V_SG at slow.
* Every copy that sets an output is cascoded, because the drains sit
* anywhere from 0.6 V (A, B) to 1.23 V (P), and at L = 1 um that moved
* IDET against VBG by 6 % at fast.
XPC PCD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCC PG1 PCAS PCD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
X2C C1 OUT1G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
X2CC PG1 VCN C1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA PAD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPAC A PCAS PAD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB PBD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBC B PCAS PBD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* core, 1:8 PNPs with split emitter resistors
* The amplifier compares the taps TA and TB (0.6 of V_EB, 0.49 V at slow)
* rather than A and B, which leaves room for its tail at 1.62 V.
* R1/R0 = 10 makes I * R flat; every core resistor is res_high_po, so that
* IDET times a res_high_po of the user's is flat too.
XQ1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1A A TA VSS sky130_fd_pr__res_high_po w=1.41 l=424
XR1B TA VSS VSS sky130_fd_pr__res_high_po w=1.41 l=636
XR0 B E2 VSS sky130_fd_pr__res_high_po w=1.41 l=105.4
XQ2A VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XR2A B TB VSS sky130_fd_pr__res_high_po w=1.41 l=424
XR2B TB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=636
XA1 TA TB OUT1 PG1 VDD VSS pa_ref_amp
* 0.5 pF with a 20 kohm zero, 66 deg at tt
XRZ1 OUT1 OUT1Z VSS sky130_fd_pr__res_high_po w=1.41 l=87
XC1 OUT1Z VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* bandgap voltage
* Two units into R3, which has the geometry of the users' 60 kohm. VR and
* VF run at the same current density with their sources both at VBG, so
* the follower drives 0.5 pF from a low impedance at 3 to 9 mV of offset.
* They are wide to keep P low enough for PVC at slow.
XPV1 PVD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPV2 PVD PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPVC1 P PCAS PVD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPVC2 P PCAS PVD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XVR1 P P Q VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XVR2 P P Q VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XR3 Q VSS VSS sky130_fd_pr__res_high_po w=1.41 l=259.5
XVF VDD P VBG VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
XVS VSD OUT1G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XVSC VBG VCN VSD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector and comparator sinks, two units each
XDT1 DTS OUT1G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDT2 DTS OUT1G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDTC1 IDET VCN DTS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDTC2 IDET VCN DTS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCM1 CMS OUT1G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCM2 CMS OUT1G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMC1 ICMP VCN CMS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCMC2 ICMP VCN CMS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* driver and bias current, VBG across n-diffusion
* res_generic_nd moves least of the kit's resistors at the res corners
* (about 9 % against 14 % for res_high_po), so IDRV and IBIAS are VBG over
* an nd resistor. Its tc1 of 1.4e-3 is cancelled by RB, which draws current
* towards the CTAT emitter E3: RB/RA sets the slope, RA the level.
XPQ E3 PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ3 VSS VSS E3 sky130_fd_pr__pnp_05v5_W3p40L3p40
XRA Y VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=405
XRB Y E3 VSS sky130_fd_pr__res_high_po w=0.35 l=228
XA2 Q Y OUT2 PG1 VDD VSS pa_ref_amp
* 1.2 pF with a 15 kohm zero, 58 deg at tt
XRZ2 OUT2 OUT2Z VSS sky130_fd_pr__res_high_po w=1.41 l=65
XC2 OUT2Z VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24
X2Y C2 OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
X2YC PG2 VCN C2 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPY PYD PG2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPYC PG2 PCAS PYD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO POD PG2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPOC Y PCAS POD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XDR1 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR2 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR3 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR4 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR5 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDR6 DRS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRC1 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRC2 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRC3 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRC4 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRC5 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRC6 IDRV VCN DRS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBI1 BIS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBI2 BIS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBI3 BIS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBI4 BIS OUT2G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIC1 IBIAS VCN BIS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIC2 IBIAS VCN BIS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIC3 IBIAS VCN BIS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIC4 IBIAS VCN BIS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* QS runs at 1/8 of a unit. S stays high, and the injector keeps pulling
* OUT1 up, until V_EB of Q1 exceeds that of QS, that is until Q1 itself
* carries current. Below the PNPs' turn-on both core branches are plain
* resistors, so releasing on any current at all would leave the core to
* the amplifier's offset.
XPS ES PG1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQS VSS VSS ES sky130_fd_pr__pnp_05v5_W3p40L3p40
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
XIJ OUT1G SB IJS VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XIJE IJS ENB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* S is held high while EN is low, so the injector is armed the moment IJE
* turns on.
XDPG1 PG1 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPG2 PG2 EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPC PCAS EN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS S EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDO1 OUT1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDO1G OUT1G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDO2 OUT2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDO2G OUT2G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDCN VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XDV VBG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_ref_body

.subckt pa_ref EN IDRV IBIAS IDET ICMP VBG VDD VSS
XB EN IDRV IBIAS IDET ICMP VBG OUT1 OUT1 OUT2 OUT2 VDD VSS pa_ref_body
.ends pa_ref
