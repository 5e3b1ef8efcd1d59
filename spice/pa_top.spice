* pa_top: the transmit PA with its bias, detector, test path and control

.subckt pa_top RFIN RFOUT EN TEST_EN TCK TEST VDD VDD_PA VSS VSS_PA
* reference
XREF PA_EN IDRV IBIAS IDET ICMP VBG VDD VSS pa_ref

* signal path
XDRV RFIN GD GD G PA_EN IDRV VDD VSS pa_driver
XBIAS PA_EN IBIAS G CAS VDD VDD_PA VSS pa_bias
XOUT G CAS D VDD_PA VSS_PA pa_out
XCOIL D VDD_PA pa_coil

* detector, window comparator and test path
* The window edges come from the detector's own replica pairs, which take
* IDET (VBG / R), so pa_ref's VBG and ICMP outputs are spare here.
XDET D PA_EN IDET VDET VREF VLO VHI VDD VSS pa_det
XCMP VDET VLO VHI STROBE PA_EN LOW HIGH VDD VSS pa_cmp
XMUX ASEL DSEL DATA VDET TEST VDD VSS pa_testmux
XCTRL EN TEST_EN TCK LOW HIGH PA_EN STROBE ASEL DSEL DATA VDD VSS pa_ctrl

* weak pull-downs of the mode pins, under 1 uA
XPDEN EN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDTE TEST_EN VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42

* RFOUT pad sits on the drain; 50 mohm of estimated top metal
RDPAD D RFOUT 0.05

* VDD_PA decap, half of it damped against the 0.6 nH of the supply bonds
XCPA1 VDD_PA VSS_PA sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCPA2 VDD_PA PAD1 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XRPA PAD1 VSS_PA sky130_fd_pr__res_generic_po w=20 l=1

* VDD decap, damped against its 1 nH bond
XCDD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=112 l=112
XCDD2 VDD DD1 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
XRDD DD1 VSS sky130_fd_pr__res_generic_po w=10 l=1

* estimated wire and pad loads
CWRFIN RFIN VSS 100f
CWD D VSS_PA 150f
CWG G VSS 50f
CWGD GD VSS 30f
CWCAS CAS VSS 30f
CWVDET VDET VSS 20f
CWVREF VREF VSS 20f
CWVLO VLO VSS 20f
CWVHI VHI VSS 20f
CWTEST TEST VSS 150f
.ends pa_top
