* chusplit capacitive DAC, one side
.subckt dac top lsb a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6
+ a7 b7 a8 b8 a9 b9 a10 b10 a11 b11 a12 b12 a13 b13 a14 b14
+ a15 b15 a16 b16 a17 b17 a18 b18 vss

* Top plates (c0) sit on top or lsb and bottom plates (c1, met3) on the driven
* nodes, so bottom-plate parasitics never load the LSB node. The bridge is turned
* the other way: its met3 plate is on the MSB node.

* element 0 (d0, sampling), each half 28 H
xca0_1 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_2 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_3 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_4 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_5 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_6 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_7 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_8 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_9 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_10 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_11 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_12 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_13 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_14 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_15 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_16 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_17 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_18 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_19 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_20 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_21 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_22 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_23 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_24 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_25 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_26 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_27 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca0_28 top a0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_1 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_2 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_3 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_4 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_5 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_6 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_7 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_8 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_9 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_10 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_11 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_12 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_13 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_14 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_15 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_16 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_17 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_18 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_19 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_20 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_21 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_22 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_23 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_24 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_25 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_26 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_27 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb0_28 top b0 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 1 (d1, sampling), each half 16 H
xca1_1 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_2 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_3 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_4 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_5 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_6 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_7 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_8 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_9 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_10 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_11 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_12 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_13 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_14 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_15 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca1_16 top a1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_1 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_2 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_3 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_4 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_5 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_6 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_7 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_8 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_9 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_10 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_11 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_12 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_13 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_14 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_15 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb1_16 top b1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 2 (d2, sampling), each half 10 H
xca2_1 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_2 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_3 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_4 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_5 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_6 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_7 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_8 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_9 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca2_10 top a2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_1 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_2 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_3 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_4 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_5 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_6 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_7 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_8 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_9 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb2_10 top b2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 3 (d3, sampling), each half 6 H
xca3_1 top a3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca3_2 top a3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca3_3 top a3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca3_4 top a3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca3_5 top a3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca3_6 top a3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb3_1 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb3_2 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb3_3 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb3_4 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb3_5 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb3_6 top b3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 4 (d4, sampling), each half 4 H
xca4_1 top a4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca4_2 top a4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca4_3 top a4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca4_4 top a4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb4_1 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb4_2 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb4_3 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb4_4 top b4 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 5 (d5, range), each half 3 H
xca5_1 top a5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca5_2 top a5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca5_3 top a5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb5_1 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb5_2 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb5_3 top b5 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 6 (d6, range), each half 2 H
xca6_1 top a6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca6_2 top a6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb6_1 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb6_2 top b6 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 7 (d7, range), each half 1 H
xca7_1 top a7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb7_1 top b7 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 8 (d8, LSB step), each half 10 H
xca8_1 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_2 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_3 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_4 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_5 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_6 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_7 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_8 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_9 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca8_10 lsb a8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_1 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_2 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_3 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_4 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_5 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_6 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_7 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_8 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_9 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb8_10 lsb b8 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 9 (d9, LSB step), each half 5 H
xca9_1 lsb a9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca9_2 lsb a9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca9_3 lsb a9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca9_4 lsb a9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca9_5 lsb a9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb9_1 lsb b9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb9_2 lsb b9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb9_3 lsb b9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb9_4 lsb b9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb9_5 lsb b9 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 10 (d10, LSB step), each half 3 H
xca10_1 lsb a10 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca10_2 lsb a10 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca10_3 lsb a10 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb10_1 lsb b10 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb10_2 lsb b10 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb10_3 lsb b10 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 11 (d11, LSB step), each half 2 H
xca11_1 lsb a11 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca11_2 lsb a11 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb11_1 lsb b11 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb11_2 lsb b11 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 12 (d12, LSB step), each half 1 H
xca12_1 lsb a12 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb12_1 lsb b12 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 13 (s0, shift), each half 1 H
xca13_1 top a13 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb13_1 top b13 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 14 (s1, shift), each half 12 H
xca14_1 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_2 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_3 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_4 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_5 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_6 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_7 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_8 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_9 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_10 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_11 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca14_12 lsb a14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_1 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_2 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_3 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_4 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_5 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_6 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_7 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_8 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_9 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_10 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_11 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb14_12 lsb b14 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 15 (s2, shift), each half 8 H
xca15_1 lsb a15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca15_2 lsb a15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca15_3 lsb a15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca15_4 lsb a15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca15_5 lsb a15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca15_6 lsb a15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca15_7 lsb a15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca15_8 lsb a15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb15_1 lsb b15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb15_2 lsb b15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb15_3 lsb b15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb15_4 lsb b15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb15_5 lsb b15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb15_6 lsb b15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb15_7 lsb b15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb15_8 lsb b15 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 16 (s3, shift), each half 6 H
xca16_1 lsb a16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca16_2 lsb a16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca16_3 lsb a16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca16_4 lsb a16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca16_5 lsb a16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca16_6 lsb a16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb16_1 lsb b16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb16_2 lsb b16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb16_3 lsb b16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb16_4 lsb b16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb16_5 lsb b16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb16_6 lsb b16 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 17 (s4, shift), each half 3 H
xca17_1 lsb a17 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca17_2 lsb a17 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xca17_3 lsb a17 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb17_1 lsb b17 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb17_2 lsb b17 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcb17_3 lsb b17 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* element 18 (s5, shift), each half 1 T
xca18_1 lsb a18 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=3.075
xcb18_1 lsb b18 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=3.075

* bridge, bottom plate on the MSB node
xcbridge_1 lsb top sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcbridge_2 lsb top sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcbridge_3 lsb top sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcbridge_4 lsb top sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcbridge_5 lsb top sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
xcbridge_6 lsb top sky130_fd_pr__cap_mim_m3_1 w=2.0 l=3.075

.ends dac
