* Package and board of the PA: bond wires, board supplies, output network, tester load

.include spice/pa_top.spice
.include spice/pa_det.spice
.include benches/match.inc

* VSS_PA down-bonds and the board coils' Q (match.inc holds their R at Q 30),
* parameters so that a run can take them out of the plan's values
.param l_vss_pa = 0.16n
.param board_q = 30

* Every pin is bonded. The output current returns through the four VSS_PA
* down-bonds only, so their 0.16 nH is part of the series L2.
.subckt pa_board SRC ANT ENS TES TCKS TEST VDD VDD_PA
XTOP RFIN RFOUT ENP TEST_ENP TCKP TESTP VDDP VDD_PAP VSSP VSS_PAP pa_top

* logic sources on the board, each through 50 ohm
RSEN ENS EN 50
RSTE TES TEST_EN 50
RSTCK TCKS TCK 50

* bond wires
LBRFIN SRC BRFIN 1n
RBRFIN BRFIN RFIN 0.1
LBOUT RFOUT BOUT 1n
RBOUT BOUT OB 0.25
LBEN EN BEN 1n
RBEN BEN ENP 0.1
LBTE TEST_EN BTE 1n
RBTE BTE TEST_ENP 0.1
LBTCK TCK BTCK 1n
RBTCK BTCK TCKP 0.1
LBTEST TESTP BTEST 1n
RBTEST BTEST TEST 0.1
LBPA VDD_PA BPA 0.6n
RBPA BPA VDD_PAP 0.05
LBDD VDD BDD 1n
RBDD BDD VDDP 0.1
LBSPA VSS_PAP BSPA {l_vss_pa}
RBSPA BSPA 0 0.02
LBSS VSSP BSS 0.3n
RBSS BSS 0 0.05

* Die on the grounded paddle. The substrate (VSS) couples to it through about
* 1 pF and the substrate's spreading resistance. Without this path the whole
* die hung on its bond wires with no capacitance to ground, and at a breakpoint
* that common mode could grow from step to step until ngspice stopped with
* "time step too small".
CDIE VSSP DIE 1p
RDIE DIE 0 20

* board side of the output network, coils at Q 30
LTRACE OB N1 {L2_BOARD_H}
RTRACE N1 N2 {L2_BOARD_R * 30 / board_q}
CA N2 0 {CA_F}
CB N2 N3 {CB_F}
L3 N3 N4 {L3_H}
R3 N4 0 {L3_R * 30 / board_q}
RANTLINE N3 ANT 0.01

* board decoupling at the supply pins: 100 nF 0402 with 0.4 nH, and 1 nF
CBPA1 VDD_PA BPA1 100n
LBPA1 BPA1 BPA2 0.4n
RBPA1 BPA2 0 0.02
CBPA2 VDD_PA 0 1n
CBDD1 VDD BDD1 100n
LBDD1 BDD1 BDD2 0.4n
RBDD1 BDD2 0 0.02
CBDD2 VDD 0 1n

* tester load on TEST
RTESTER TEST 0 1meg
CTESTER TEST 0 10p
.ends pa_board

* 50 ohm antenna port
.subckt pa_antenna ANT
RANT ANT 0 50
.ends pa_antenna
