* written by `brusar size cdac --spec specs/sar8_1v2.toml --extracted build/extracted/cdac.spice` through cells/cdac.sizes.toml
.subckt cdac TOPP TOPN BP7A BP7B BP7C BP7D BP6A BP6B BP5 BP4 BP3 BP2 BP1 BP0 BN7A BN7B BN7C BN7D BN6A BN6B BN5 BN4 BN3 BN2 BN1 BN0 VREFN VSS

* P ARRAY
XCP7A_0 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_1 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_2 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_3 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_4 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_5 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_6 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_7 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_8 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_9 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_10 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_11 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_12 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_13 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_14 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_15 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_16 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_17 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_18 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_19 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_20 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_21 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_22 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_23 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_24 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_25 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_26 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_27 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_28 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_29 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_30 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7A_31 TOPP BP7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_0 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_1 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_2 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_3 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_4 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_5 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_6 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_7 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_8 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_9 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_10 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_11 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_12 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_13 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_14 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_15 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_16 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_17 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_18 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_19 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_20 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_21 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_22 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_23 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_24 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_25 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_26 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_27 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_28 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_29 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_30 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7B_31 TOPP BP7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_0 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_1 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_2 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_3 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_4 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_5 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_6 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_7 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_8 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_9 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_10 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_11 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_12 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_13 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_14 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_15 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_16 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_17 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_18 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_19 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_20 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_21 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_22 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_23 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_24 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_25 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_26 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_27 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_28 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_29 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_30 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7C_31 TOPP BP7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_0 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_1 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_2 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_3 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_4 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_5 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_6 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_7 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_8 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_9 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_10 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_11 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_12 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_13 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_14 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_15 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_16 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_17 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_18 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_19 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_20 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_21 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_22 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_23 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_24 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_25 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_26 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_27 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_28 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_29 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_30 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP7D_31 TOPP BP7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_0 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_1 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_2 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_3 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_4 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_5 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_6 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_7 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_8 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_9 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_10 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_11 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_12 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_13 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_14 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_15 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_16 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_17 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_18 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_19 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_20 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_21 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_22 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_23 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_24 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_25 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_26 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_27 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_28 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_29 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_30 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6A_31 TOPP BP6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_0 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_1 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_2 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_3 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_4 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_5 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_6 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_7 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_8 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_9 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_10 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_11 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_12 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_13 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_14 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_15 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_16 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_17 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_18 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_19 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_20 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_21 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_22 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_23 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_24 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_25 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_26 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_27 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_28 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_29 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_30 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP6B_31 TOPP BP6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_0 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_1 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_2 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_3 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_4 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_5 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_6 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_7 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_8 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_9 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_10 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_11 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_12 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_13 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_14 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_15 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_16 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_17 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_18 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_19 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_20 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_21 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_22 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_23 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_24 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_25 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_26 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_27 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_28 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_29 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_30 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP5_31 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_0 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_1 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_2 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_3 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_4 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_5 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_6 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_7 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_8 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_9 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_10 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_11 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_12 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_13 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_14 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP4_15 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_0 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_1 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_2 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_3 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_4 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_5 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_6 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP3_7 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP2_0 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP2_1 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP2_2 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP2_3 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP1_0 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP1_1 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCP0_0 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCPT_0 TOPP VREFN sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65

* P DUMMY RING, both plates on VSS
XDP_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_21 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_23 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_24 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_25 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_26 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_27 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_28 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_29 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_30 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_31 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_32 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_33 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_34 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_35 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_36 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_37 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_38 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_39 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_40 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_41 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_42 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_43 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_44 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_45 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_46 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_47 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_48 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_49 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_50 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_51 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_52 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_53 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_54 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_55 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_56 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_57 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_58 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_59 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_60 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_61 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_62 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_63 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_64 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_65 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_66 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDP_67 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65

* N ARRAY
XCN7A_0 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_1 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_2 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_3 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_4 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_5 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_6 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_7 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_8 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_9 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_10 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_11 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_12 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_13 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_14 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_15 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_16 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_17 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_18 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_19 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_20 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_21 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_22 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_23 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_24 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_25 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_26 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_27 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_28 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_29 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_30 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7A_31 TOPN BN7A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_0 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_1 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_2 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_3 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_4 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_5 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_6 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_7 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_8 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_9 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_10 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_11 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_12 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_13 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_14 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_15 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_16 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_17 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_18 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_19 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_20 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_21 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_22 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_23 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_24 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_25 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_26 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_27 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_28 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_29 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_30 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7B_31 TOPN BN7B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_0 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_1 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_2 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_3 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_4 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_5 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_6 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_7 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_8 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_9 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_10 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_11 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_12 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_13 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_14 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_15 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_16 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_17 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_18 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_19 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_20 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_21 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_22 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_23 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_24 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_25 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_26 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_27 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_28 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_29 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_30 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7C_31 TOPN BN7C sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_0 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_1 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_2 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_3 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_4 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_5 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_6 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_7 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_8 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_9 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_10 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_11 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_12 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_13 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_14 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_15 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_16 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_17 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_18 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_19 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_20 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_21 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_22 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_23 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_24 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_25 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_26 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_27 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_28 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_29 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_30 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN7D_31 TOPN BN7D sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_0 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_1 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_2 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_3 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_4 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_5 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_6 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_7 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_8 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_9 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_10 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_11 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_12 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_13 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_14 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_15 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_16 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_17 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_18 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_19 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_20 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_21 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_22 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_23 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_24 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_25 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_26 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_27 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_28 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_29 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_30 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6A_31 TOPN BN6A sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_0 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_1 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_2 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_3 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_4 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_5 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_6 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_7 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_8 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_9 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_10 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_11 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_12 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_13 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_14 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_15 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_16 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_17 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_18 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_19 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_20 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_21 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_22 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_23 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_24 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_25 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_26 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_27 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_28 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_29 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_30 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN6B_31 TOPN BN6B sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_0 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_1 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_2 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_3 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_4 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_5 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_6 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_7 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_8 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_9 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_10 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_11 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_12 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_13 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_14 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_15 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_16 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_17 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_18 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_19 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_20 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_21 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_22 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_23 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_24 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_25 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_26 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_27 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_28 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_29 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_30 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN5_31 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_0 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_1 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_2 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_3 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_4 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_5 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_6 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_7 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_8 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_9 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_10 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_11 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_12 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_13 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_14 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN4_15 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_0 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_1 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_2 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_3 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_4 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_5 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_6 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN3_7 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN2_0 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN2_1 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN2_2 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN2_3 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN1_0 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN1_1 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCN0_0 TOPN BN0 sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XCNT_0 TOPN VREFN sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65

* N DUMMY RING, both plates on VSS
XDN_0 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_2 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_3 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_4 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_5 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_6 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_7 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_8 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_9 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_10 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_11 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_12 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_13 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_14 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_15 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_16 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_17 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_18 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_19 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_20 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_21 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_22 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_23 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_24 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_25 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_26 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_27 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_28 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_29 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_30 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_31 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_32 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_33 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_34 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_35 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_36 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_37 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_38 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_39 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_40 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_41 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_42 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_43 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_44 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_45 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_46 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_47 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_48 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_49 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_50 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_51 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_52 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_53 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_54 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_55 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_56 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_57 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_58 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_59 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_60 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_61 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_62 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_63 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_64 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_65 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_66 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
XDN_67 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=2.65 L=2.65
.ends cdac
