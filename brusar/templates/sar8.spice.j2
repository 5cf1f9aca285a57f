* written by `brusar netlist sar8` from brusar/templates/sar8.spice.j2

.subckt sar8 {{ ports | join(" ") }}

* SAMPLING
Xswp sample VINP topp VDD VSS bootswitch
Xswn sample VINN topn VDD VSS bootswitch

* ARRAYS AND DRIVERS
Xdac topp topn {{ bottoms | join(" ") }} VREFN VSS cdac
Xdrv {{ codes | join(" ") }} {{ bottoms | join(" ") }} VREFP VREFN VSS drivers

* COMPARATOR
* OUTP is the decision; OUTN is left open
Xcmp cmp_clk topp topn cmp cmp_n VDD VSS comparator

* SAR LOGIC
Xlogic CLK RST_N cmp sample cmp_clk {{ codes | join(" ") }} {{ words | join(" ") }} EOC COMP VDD VSS sar_logic

.ends
