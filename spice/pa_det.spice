* pa_det: square-law envelope detector on the drain, with a matched replica for VREF and the window copies

.subckt pa_det D EN IDET VDET VREF VLO VHI VDD VSS

* enable
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply switch for the low-VT mirrors, which leak at ff and 85 C with only their gates pulled up
XMsw VDDI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.32 as=3.48 pd=9.16 ps=13.7

* IDET mirror, 10 uA in, 20 uA to the top of the string and 10 uA to the sink mirror
* Low-VT PMOS keep the IDET pin above 0.4 V at ss, -40 C and 1.62 V. The gates rest at VSS
* in power-down, where the supply switch already cuts the mirrors, so that on wake the diode
* comes up from the conducting side within a few ns. From VDD, IDET alone took 150 ns.
XMp0 IDET IDET VDDI VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=36.6 ps=54.9
XMp1 HP IDET VDDI VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=9.28 as=11.6 pd=73.2 ps=91.5
XMp2 NS IDET VDDI VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=36.6 ps=54.9
XMoffp IDET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Kick on wake. K rises one inverter after ENB has let B's clamp go, and throws B and its
* gates most of the way up through XCkb. Driven low while enabled, XCkb is also B's RF bypass.
XMk1n K ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMk1p K ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCkb K B sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* sink at the bottom of the string, 0.9 of the top current
* The tenth left over runs into the m-fold device, so the loop can't rest at zero current.
* Both mirror copies must keep one length, since a shorter sink copy took the whole string
* current at slow and the loop rested at zero.
XMn0 NS NS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3
XMn1 HM NS VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=4 nf=4 ad=2.09 as=2.61 pd=16.7 ps=20.9
XMoffn NS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* one string from HP down to HM, 20 uA, every step a resistor ratio of VBG
* B is the detector bias, B - GB the loop's forced V_GS difference, B +- dV the window taps
* (78 and 158 mV, set on the drawn core so that the window bench reads 3 and 9 dBm at tt).
* At 20 uA B sees only 6 kohm of string, which shortens its wake.
XRs1 HP LP VSS sky130_fd_pr__res_high_po w=1.41 l=16.04
XRs2 LP B VSS sky130_fd_pr__res_high_po w=1.41 l=15.76
XRs3 B LM VSS sky130_fd_pr__res_high_po w=1.41 l=15.76
XRs4 LM GB VSS sky130_fd_pr__res_high_po w=1.41 l=9.99
XRs5 GB HM VSS sky130_fd_pr__res_high_po w=1.41 l=6.52

* overdrive loop: Ma (four fingers) at B and Mb (sixteen) at GB carry the same current,
* so their V_GS difference, held at B - GB, sets the overdrive of every finger at B.
* Near its operating point the loop's gain is close to 1, so an error left on B after the
* kick dies out over about 50 ns.
XMa LD B VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.7
XMb GB GB VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=16 ad=4.64 as=5.22 pd=36.6 ps=41.2
XMl0 LD LD VDDI VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=36.6 ps=54.9
XMl1 GB LD VDDI VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=4.64 as=6.96 pd=36.6 ps=54.9
XMoffl LD EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCb B VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

XMoffb B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shared header for every load, so all outputs see the same drop
XMhd VH ENB VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.4 pd=73.2 ps=82.4

* drawn core: detector, replica, window copies, taps and filters
Xcore D B VH HP LP LM HM VDET VREF VLO VHI VSS pa_det_core

* outputs held low in power-down
XMpdd VDET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdr VREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdl VLO ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdh VHI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pa_det
