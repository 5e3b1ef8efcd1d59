.param L1_H=7.7804e-09
.param R1_OHM=ten
.param L2_BOARD_H=9.7919e-10
