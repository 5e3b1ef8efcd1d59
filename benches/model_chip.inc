* Chip supplies and ground bonds of the model's block decks, as pa_top and the board file have them

* board supplies through their bond wires, with the on-chip decaps of pa_top
VDDB VDDS 0 {vdd}
LBDD VDDS BDD 1n
RBDD BDD VDD 0.1
XCDD1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=112 l=112
XCDD2 VDD DD1 sky130_fd_pr__cap_mim_m3_1 w=112 l=112
XRDD DD1 VSS sky130_fd_pr__res_generic_po w=10 l=1
VPAB VDD_PAS 0 {vdd_pa}
LBPA VDD_PAS BPA 0.6n
RBPA BPA VDD_PA 0.05
XCPA1 VDD_PA VSS_PA sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XCPA2 VDD_PA PAD1 sky130_fd_pr__cap_mim_m3_1 w=158 l=158
XRPA PAD1 VSS_PA sky130_fd_pr__res_generic_po w=20 l=1
LBSPA VSS_PA BSPA 0.16n
RBSPA BSPA 0 0.02
LBSS VSS BSS 0.3n
RBSS BSS 0 0.05
* die on the grounded paddle: the substrate reaches ground through about 1 pF
* and its spreading resistance, as on the board
CDIE VSS DIE 1p
RDIE DIE 0 20

* enable held high from the start, so the bias comes from the operating point
VEN EN 0 {vdd}

* reference; the comparator's sink gets a PMOS diode in its place
XREF EN IDRV IBIAS IDET ICMP VBG VDD VSS pa_ref
XUCMP ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
CVBG VBG VSS 0.5p

* output stage with its bias and coil
XBIAS EN IBIAS G CAS VDD VDD_PA VSS pa_bias
XOUT G CAS DS VDD_PA VSS_PA pa_out
VSENSE D DS 0
XCOIL D VDD_PA pa_coil
CWG G VSS 50f
CWCAS CAS VSS 30f
