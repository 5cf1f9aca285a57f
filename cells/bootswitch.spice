* written by `brusar netlist bootswitch` from cells/bootswitch.sizes.toml

.subckt bootswitch SAMPLE VIN VOUT VDD VSS

* SAMPLE INVERTERS
* sampled lags sampleb, so the boost PMOS turns on only after the discharge path is off
Xinv_n_0 sampleb SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xinv_p_0 sampleb SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
Xbuf_n_0 sampled sampleb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xbuf_p_0 sampled sampleb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13

* SWITCH
Xswitch_0 VOUT gate VIN VSS sky130_fd_pr__nfet_01v8 W=2.95 L=0.15 ad=0.42775 as=0.42775 pd=3.24 ps=3.24
Xswitch_1 VOUT gate VIN VSS sky130_fd_pr__nfet_01v8 W=2.95 L=0.15 ad=0.42775 as=0.42775 pd=3.24 ps=3.24

* BOOTSTRAP CAPACITOR
* the top plate takes the floating node ct, the bottom plate the driven node cb
Xcap_0 ct cb sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0
Xcap_1 ct cb sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0
Xcap_2 ct cb sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0
Xcap_3 ct cb sky130_fd_pr__cap_mim_m3_1 W=6.0 L=6.0

* HOLD: ct to VDD, cb to VSS, gate discharged
* the charge PMOS and the boost PMOS sit in an n-well on ct, which is the highest node in both phases
Xcharge_0 ct gate VDD ct sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xbottom_0 cb sampleb VSS VSS sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29
Xcascode_0 gate VDD dis VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xdischarge_0 dis sampleb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xpull_0 x sampled VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

* TRACK: ct onto the gate, cb onto VIN
Xboost_0 gate x ct ct sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.0725 as=0.0725 pd=0.79 ps=0.79
Xinput_0 cb gate VIN VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.145 as=0.145 pd=1.29 ps=1.29
Xstart_0 x sampled cb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
Xtie_0 x gate cb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71

.ends
