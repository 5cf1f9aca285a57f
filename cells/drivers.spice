* written by `brusar netlist drivers` from cells/drivers.sizes.toml

.subckt drivers DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 BP7A BP7B BP7C BP7D BP6A BP6B BP5 BP4 BP3 BP2 BP1 BP0 BN7A BN7B BN7C BN7D BN6A BN6B BN5 BN4 BN3 BN2 BN1 BN0 VREFP VREFN VSS

* P ARRAY
XnP7A_0 BP7A DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP7A_1 BP7A DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP7A_2 BP7A DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpP7A_0 BP7A DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7A_1 BP7A DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7A_2 BP7A DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7A_3 BP7A DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7A_4 BP7A DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7A_5 BP7A DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7A_6 BP7A DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7A_7 BP7A DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnP7B_0 BP7B DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP7B_1 BP7B DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP7B_2 BP7B DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpP7B_0 BP7B DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7B_1 BP7B DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7B_2 BP7B DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7B_3 BP7B DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7B_4 BP7B DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7B_5 BP7B DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7B_6 BP7B DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7B_7 BP7B DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnP7C_0 BP7C DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP7C_1 BP7C DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP7C_2 BP7C DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpP7C_0 BP7C DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7C_1 BP7C DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7C_2 BP7C DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7C_3 BP7C DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7C_4 BP7C DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7C_5 BP7C DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7C_6 BP7C DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7C_7 BP7C DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnP7D_0 BP7D DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP7D_1 BP7D DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP7D_2 BP7D DP7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpP7D_0 BP7D DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7D_1 BP7D DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7D_2 BP7D DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7D_3 BP7D DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7D_4 BP7D DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7D_5 BP7D DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7D_6 BP7D DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP7D_7 BP7D DP7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnP6A_0 BP6A DP6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP6A_1 BP6A DP6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP6A_2 BP6A DP6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpP6A_0 BP6A DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6A_1 BP6A DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6A_2 BP6A DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6A_3 BP6A DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6A_4 BP6A DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6A_5 BP6A DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6A_6 BP6A DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6A_7 BP6A DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnP6B_0 BP6B DP6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP6B_1 BP6B DP6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP6B_2 BP6B DP6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpP6B_0 BP6B DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6B_1 BP6B DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6B_2 BP6B DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6B_3 BP6B DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6B_4 BP6B DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6B_5 BP6B DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6B_6 BP6B DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP6B_7 BP6B DP6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnP5_0 BP5 DP5 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP5_1 BP5 DP5 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnP5_2 BP5 DP5 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpP5_0 BP5 DP5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP5_1 BP5 DP5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP5_2 BP5 DP5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP5_3 BP5 DP5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP5_4 BP5 DP5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP5_5 BP5 DP5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP5_6 BP5 DP5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpP5_7 BP5 DP5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnP4_0 BP4 DP4 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.05 L=0.15 ad=0.29725 as=0.29725 pd=2.34 ps=2.34
XnP4_1 BP4 DP4 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.05 L=0.15 ad=0.29725 as=0.29725 pd=2.34 ps=2.34
XpP4_0 BP4 DP4 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=0.54375 as=0.54375 pd=4.04 ps=4.04
XpP4_1 BP4 DP4 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=0.54375 as=0.54375 pd=4.04 ps=4.04
XpP4_2 BP4 DP4 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=0.54375 as=0.54375 pd=4.04 ps=4.04
XpP4_3 BP4 DP4 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=0.54375 as=0.54375 pd=4.04 ps=4.04
XnP3_0 BP3 DP3 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 ad=0.377 as=0.377 pd=2.89 ps=2.89
XpP3_0 BP3 DP3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XpP3_1 BP3 DP3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XpP3_2 BP3 DP3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XnP2_0 BP2 DP2 VREFN VSS sky130_fd_pr__nfet_01v8 W=1.75 L=0.15 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XpP2_0 BP2 DP2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XpP2_1 BP2 DP2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XnP1_0 BP1 DP1 VREFN VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.18125 pd=1.54 ps=1.54
XpP1_0 BP1 DP1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=2.3 L=0.15 ad=0.3335 as=0.3335 pd=2.59 ps=2.59
XpP1_1 BP1 DP1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=2.3 L=0.15 ad=0.3335 as=0.3335 pd=2.59 ps=2.59
XnP0_0 BP0 DP0 VREFN VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XpP0_0 BP0 DP0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.348 as=0.348 pd=2.69 ps=2.69

* N ARRAY
XnN7A_0 BN7A DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN7A_1 BN7A DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN7A_2 BN7A DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpN7A_0 BN7A DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7A_1 BN7A DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7A_2 BN7A DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7A_3 BN7A DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7A_4 BN7A DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7A_5 BN7A DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7A_6 BN7A DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7A_7 BN7A DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnN7B_0 BN7B DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN7B_1 BN7B DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN7B_2 BN7B DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpN7B_0 BN7B DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7B_1 BN7B DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7B_2 BN7B DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7B_3 BN7B DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7B_4 BN7B DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7B_5 BN7B DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7B_6 BN7B DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7B_7 BN7B DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnN7C_0 BN7C DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN7C_1 BN7C DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN7C_2 BN7C DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpN7C_0 BN7C DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7C_1 BN7C DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7C_2 BN7C DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7C_3 BN7C DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7C_4 BN7C DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7C_5 BN7C DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7C_6 BN7C DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7C_7 BN7C DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnN7D_0 BN7D DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN7D_1 BN7D DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN7D_2 BN7D DN7 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpN7D_0 BN7D DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7D_1 BN7D DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7D_2 BN7D DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7D_3 BN7D DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7D_4 BN7D DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7D_5 BN7D DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7D_6 BN7D DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN7D_7 BN7D DN7 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnN6A_0 BN6A DN6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN6A_1 BN6A DN6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN6A_2 BN6A DN6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpN6A_0 BN6A DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6A_1 BN6A DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6A_2 BN6A DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6A_3 BN6A DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6A_4 BN6A DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6A_5 BN6A DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6A_6 BN6A DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6A_7 BN6A DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnN6B_0 BN6B DN6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN6B_1 BN6B DN6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN6B_2 BN6B DN6 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpN6B_0 BN6B DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6B_1 BN6B DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6B_2 BN6B DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6B_3 BN6B DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6B_4 BN6B DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6B_5 BN6B DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6B_6 BN6B DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN6B_7 BN6B DN6 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnN5_0 BN5 DN5 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN5_1 BN5 DN5 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XnN5_2 BN5 DN5 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.7 L=0.15 ad=0.3915 as=0.3915 pd=2.99 ps=2.99
XpN5_0 BN5 DN5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN5_1 BN5 DN5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN5_2 BN5 DN5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN5_3 BN5 DN5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN5_4 BN5 DN5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN5_5 BN5 DN5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN5_6 BN5 DN5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XpN5_7 BN5 DN5 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.7 L=0.15 ad=0.5365 as=0.5365 pd=3.99 ps=3.99
XnN4_0 BN4 DN4 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.05 L=0.15 ad=0.29725 as=0.29725 pd=2.34 ps=2.34
XnN4_1 BN4 DN4 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.05 L=0.15 ad=0.29725 as=0.29725 pd=2.34 ps=2.34
XpN4_0 BN4 DN4 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=0.54375 as=0.54375 pd=4.04 ps=4.04
XpN4_1 BN4 DN4 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=0.54375 as=0.54375 pd=4.04 ps=4.04
XpN4_2 BN4 DN4 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=0.54375 as=0.54375 pd=4.04 ps=4.04
XpN4_3 BN4 DN4 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=0.54375 as=0.54375 pd=4.04 ps=4.04
XnN3_0 BN3 DN3 VREFN VSS sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 ad=0.377 as=0.377 pd=2.89 ps=2.89
XpN3_0 BN3 DN3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XpN3_1 BN3 DN3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XpN3_2 BN3 DN3 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XnN2_0 BN2 DN2 VREFN VSS sky130_fd_pr__nfet_01v8 W=1.75 L=0.15 ad=0.25375 as=0.25375 pd=2.04 ps=2.04
XpN2_0 BN2 DN2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XpN2_1 BN2 DN2 VREFP VREFP sky130_fd_pr__pfet_01v8 W=3.2 L=0.15 ad=0.464 as=0.464 pd=3.49 ps=3.49
XnN1_0 BN1 DN1 VREFN VSS sky130_fd_pr__nfet_01v8 W=1.25 L=0.15 ad=0.18125 as=0.18125 pd=1.54 ps=1.54
XpN1_0 BN1 DN1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=2.3 L=0.15 ad=0.3335 as=0.3335 pd=2.59 ps=2.59
XpN1_1 BN1 DN1 VREFP VREFP sky130_fd_pr__pfet_01v8 W=2.3 L=0.15 ad=0.3335 as=0.3335 pd=2.59 ps=2.59
XnN0_0 BN0 DN0 VREFN VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XpN0_0 BN0 DN0 VREFP VREFP sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.348 as=0.348 pd=2.69 ps=2.69

.ends
