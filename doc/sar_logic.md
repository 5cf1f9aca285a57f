# SAR logic

The SAR logic steps the converter through the nine steps of Table 1 of the reference specification (section 2.1), one step a CLK period at 9 MHz. It drives the sampling switches, the bottom-plate drivers of both arrays and the comparator's clock, takes the comparator's decision at every rising edge, and delivers the word. It is written in Verilog (rtl/sar_logic.v), synthesised by Yosys to sky130_fd_sc_hd and placed and routed by OpenROAD as a hard block.

## Operation

A step starts at a rising edge of CLK. At that edge the register takes the comparator's decision on the bit under trial and sets the next trial bit, and the drivers and the arrays settle while CLK is high. The comparator evaluates while CLK is low, and its SR latch holds the decision until the next rising edge.

| Step | SAR register | DAC (DP) | SAMPLE | Comparator decides |
|---|---|---|---|---|
| 0 | 0000 0000 | 1000 0000 | 1 | nothing, held in reset |
| 1 | 1000 0000 | 1000 0000 | 0 | D7 |
| 2 | D7 100 0000 | as the register | 0 | D6 |
| 3 to 7 | D7 to D(9-s), 1, zeros | as the register | 0 | D(8-s) |
| 8 | D7 to D1, 1 | as the register | 0 | D0 |

- The word D7 to D0 goes to DOUT at the rising edge that starts the next step 0, where D0 is the decision of step 8, and EOC is high for that period. DOUT holds the word until the next step 0.
- The DAC holds mid-scale (1000 0000) in step 0, and step 1 tries the same code, so the arrays do not move while the sampling switches open at the edge from step 0 to step 1.
- DP7 to DP0 take the trial code and DN7 to DN0 its complement. The drivers invert, so the P array's bottom plates take the complement of the code and the N array's the code.
- The comparator's clock CMP_CLK is high while CLK is low in steps 1 to 8, and low through step 0 and reset. The comparator therefore stays in reset while the top plates are sampled, and its reset does not kick them at the sampling edge.
- RST_N is synchronous and active low. Reset holds the hold phase (SAMPLE low) with the DAC at mid-scale, so that the bootstrap capacitors charge before the first sample. The first rising edge after reset starts step 0, and its conversion's word is the first with EOC.

The second design review's first case is met by construction. The DAC outputs come from flip-flops with nothing after them but the output buffers that the flow inserts, and no gate combines SAMPLE with the register on the way to the drivers. Bits 6 to 0 of the register equal those of the DAC in every step (both are zero in step 0), so synthesis keeps one flip-flop for each of these bits; bit 7 and the eight DN bits have flip-flops of their own.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | 9 MHz, 50 % duty cycle |
| RST_N | input | synchronous reset, active low |
| CMP | input | the comparator's decision (OUTP), 1 when the P top plate is above the N one |
| SAMPLE | output | to both sampling switches, high in step 0 |
| CMP_CLK | output | the comparator's clock, evaluating while high |
| DP[7:0] | output | to the P drivers, the trial code |
| DN[7:0] | output | to the N drivers, the complement of the trial code |
| DOUT[7:0] | output | the word, offset binary |
| EOC | output | high for the period in which DOUT changes |
| COMP | output | a buffered copy of CMP, for the converter's test pin |
| VDD, VSS | supply | 1.2 V in the converter |

## Synthesis, place and route

`make logic` runs the flow of OpenROAD-flow-scripts ($FLOW_HOME) with flow/config.mk and flow/sar_logic.sdc on the sky130hd platform into build/sar_logic/, then writes the block's netlist of kit cells (`brusar netlist sar_logic`, build/sar_logic/sar_logic.spice) and its layout for the converter (`brusar layout sar_logic`, build/layout/sar_logic.gds). The flow streams some pins as pin shapes alone, where the router's wire stops short of the label, and Magic then leaves those ports open. `brusar layout sar_logic` therefore copies every pin shape onto its metal's drawing layer.

- The die is 100.74 by 57.12 um (5754 um2), as wide as the drivers above it, with a core of 4148 um2 at 39.4 % utilisation with the taps (1561.5 um2 of cells).
- Synthesis gives 165 cells (153 without buffers and ties), 33 of them flip-flops. The routed block has 195 placed cells besides 57 taps and the fill.
- DP and DN leave the top edge at the x of the drivers' inputs, CMP, CMP_CLK, SAMPLE and COMP the top edge too, and CLK, RST_N, DOUT and EOC the bottom edge, all on met2. Signal wires stay on met1 to met4, and VDD and VSS end in three met4 stripes each, which are the block's supply pins, so met5 stays free over the block.
- The flow repairs setup at ss_n40C_1v28 and hold at ff_n40C_1v95, and repairs port timing after the clock tree is built, with the SDC read again.
- The clock tree uses clkbuf_2 and clkbuf_4 only. With the flow's default list it built eight clkbuf_16 for 33 registers, which took 23 % more power at tt in the block's sign-off (0.0447 against 0.0345 mW).
- The flow took 62 s of wall time with NUM_CORES=4 (`time make logic NUM_CORES=4`), and about 1.3 core-minutes of user and system time in a run in a clean clone.

CMP_CLK is a forwarded clock, generated on its own output port from CLK, and CMP and the DAC outputs are timed against it at the block's pins. CMP arrives at most 11 ns after CMP_CLK rises (the comparator's 10 ns decision and 1 ns of wire). DP, DN and SAMPLE have the first 10 ns of CLK high, and must not move while the comparator decides.

## Sign-off of the block

`signoff run signoff/sar_logic.toml` judges the block against its own limits (signoff/sar_logic.limits.toml) at the kit's Liberty corners tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and at ss_n40C_1v28 and ss_100C_1v40, the lowest supplies that the kit characterises. It ends SIGNOFF PASS with 28 checks passed (the bench's three runs, gate simulation, coverage, mutants, equivalence, timing, layout, DRC, LVS, the planted fault and the record), and the main figures are recorded in runs/signoff.csv.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| tt_025C_1v80 | 8.81 | 0.32 |
| ss_100C_1v60 | 8.18 | 0.76 |
| ff_n40C_1v95 | 9.05 | 0.17 |
| ss_n40C_1v28 | 5.22 | 2.32 |
| ss_100C_1v40 | 7.62 | 1.12 |

The slacks are figures of that run in the clean-clone CI at the commit that added the block (report.json of the run). Besides the block's own antenna check in that sign-off, Magic's antenna rules of the kit pass on the routed block's GDS in our own check, `python3 -m brusar.antenna signoff/sar8.toml` (the converter's notes, Sign-off of the top cell). The worst setup path ends at DP[6] against the block's 10 ns share of CLK high (scripts/logic_sta.tcl at tt_025C_1v80 and, with CORNER=ss_n40C_1v28, at the slowest corner).

The gate that makes CMP_CLK from CLK and the step's enable, a NOR whose A input sits on a leaf of the CLK tree and whose B input comes from the inverted enable, has no gating item in the slack check of `signoff run signoff/sar_logic.toml` at any of the block's corners. We have not shown why OpenSTA infers none for it. The enable changes only while CLK is high, one register delay after CLK rises, and the gate is shut then. The converter's sign-off holds the gate's output instead: the row cmp_clk_glitch bounds any pulse on CMP_CLK while CLK is high at the transistor level (see below), and the pending list carries the missing check as a fault of the tool.

## At transistor level at 1.2 V

The kit has no Liberty at 1.2 V, so the block's timing at the chip's supply is checked at transistor level. The sar_logic bench (`python3 -m brusar.benches sar_logic`, a command bench of signoff/sar8.toml on the extracted sar_logic, drivers and cdac cells) runs the block at 9 MHz at tt, ss and ff. The drivers and both arrays load DP and DN, and the top plates are held at VDD/2. CMP_CLK carries 30 fF for the comparator's clock input, and each pin 10 fF. After two edges of reset, CMP follows the bits of six words (0, 255, 127, 128, 0x55 and 0xAA), which move every bit both ways and cross the major carry, each decision 5 ns after CLK falls in its step. The bench converted 14 words until the converter's conversion bench came, which converts the other major carries on both sides with this block at transistor level in the converter and checks Table 1 at every step (the converter's notes); they were taken out here to keep CI inside its budget. The deck uses Gear integration. With the trapezoidal rule a flip-flop of the routed block followed its input while CLK was low in one run, although the same cell alone held its state.

| Figure | What it measures |
|---|---|
| table1_errors | steps in which SAMPLE, the DAC outputs, EOC or DOUT (read at the end of CLK high) or CMP_CLK (read at the end of CLK low) differ from Table 1, over reset, the six conversions and the step 0 that delivers the last word; a node between 20 % and 80 % of VDD counts as a difference |
| clk_to_dac_ns | the latest 50 % crossing of any DAC output after a rising CLK edge, from CLK's own 50 % crossing |
| dac_hold_glitch_v | the largest excursion of any DAC output from its held rail from 5 ns before to 20 ns after every edge from step 0 to step 1 |
| cmp_clk_glitch_v | the largest rise of CMP_CLK above its floor while CLK is high, after it has fallen under a tenth of VDD at each rising edge |
| logic_current_ua | the block's mean VDD current over the six conversions, at 1 MS/s |

From `signoff sim signoff/sar8.toml sar_logic` on the extracted cells with the six words, which took 35 min 19 s of wall time and 44 core-minutes for the three corners beside about fifteen other simulations on the machine:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| table1_errors | 0 | 0 | 0 | 0 |
| clk_to_dac_ns | 3.86 | 5.31 | 2.79 | 10 |
| dac_hold_glitch_v | 0.0051 | 0.0044 | 0.0058 | 0.12 |
| cmp_clk_glitch_v | 0.0057 | 0.0054 | 0.0065 | 0.12 |
| logic_current_ua | 12.19 | 11.54 | 12.78 | |

With the 14 words the same bench gave the same clk_to_dac, glitches and Table 1 at each corner, and a logic current of 12.26, 11.60 and 12.84 uA (12 min 13 s and 35 core-minutes on an otherwise idle machine).

The latest DAC edge is DP[6]'s at every corner. The step budget first estimated 4 ns for the register at ss. The extracted block takes 5.31 ns, of which about a third is the clock tree's three buffer levels, so the register's share of CLK high is 10 ns, the same as the block's SDC gives it. The drivers settle in 2.21 ns at ss (switches notes), and together they take 7.5 of the 55.6 ns. A variant with stronger cells (dfxtp_4, buf_16 and clkbuf_16, under a 4 ns budget in the SDC) reached 2.83 against 3.36 ns on the routed schematic at ss with two words, and drew 9.0 against 5.8 uA, and it still missed 4 ns at ss_n40C_1v28 in OpenSTA (6.22 ns); it is not kept.

### At the slow, cold crossing

The register is slowest at ss, -40 C and 1.14 V, which is not one of the locked corners. There `signoff sim signoff/sar8.toml sar_logic --corner ss --at temp=-40 --at vdd=1.14` gives clk_to_dac_ns = 20.86, past the row's 10 ns, with table1_errors 0, dac_hold_glitch_v 0.0027, cmp_clk_glitch_v 0.0042 and logic_current_ua 11.32 (24 min 55 s beside other simulations). The row clk_to_dac is missed at this crossing by 10.86 ns, and it is not lowered. The benches give these shares of a step at the same crossing:

| Share of a step | At ss, -40 C, 1.14 V | Run |
|---|---|---|
| register, CLK to the last DAC output | 20.86 ns (DP[6]) | the sar_logic bench, above |
| drivers and bottom plates to 0.25 LSB | 4.59 ns (bit 4) | `signoff sim signoff/sar8.toml switches --corner ss --at temp=-40 --at vdd=1.14` |
| both, while CLK is high | 25.45 ns | against 55.6 ns at 1 MS/s and 37.0 ns at 1.5 MS/s |
| comparator decision at 0.5 LSB, while CLK is low | 10.73 ns | `signoff sim signoff/sar8.toml comparator_timing --corner ss --at temp=-40` (comparator notes) |

The step closes at 1 MS/s. At 1.5 MS/s a conversion at this crossing fails, because CMP_CLK rises late after CLK falls here and the decision reaches the DN flip-flops too late for their set-up. The comparator's figure in the table is counted from its own clock with 5 fF loads, so it leaves out CMP_CLK's delay after CLK falls and the path from CMP to the flip-flops, and the shares do not add up to a step. The top plates follow the bottom plates through the arrays with no settling of their own, so the drivers' figure is the array's.

The conversion bench has not been run at this crossing. Both rates rest on a scratch run of the extracted sar8 with the logic at transistor level, its inputs held at code centres, in which every word was right at 1 MS/s and a word was wrong at 1.5 MS/s. The sampling switch's tracking at 1.5 MS/s there (0.108 LSB at 1 MS/s, switches notes) is not measured.

### Second calculations

clk_to_dac_ns and logic_current_ua were compared once with OpenSTA on the same routed block at the kit's typical Liberty corner, tt_025C_1v80. The bench ran on the extracted cells at tt with VDD at 1.8 V and 25 C (`signoff sim signoff/sar8.toml sar_logic --corner tt --at vdd=1.8 --at temp=25`, 13 min 28 s).

- The latest DAC edge: the bench gives 1.219 ns on DP[6]. OpenSTA, with the SDC's loads and its 5 % late derate and the flow's own parasitics, gives DP[6] as the latest output at 1.25 ns from CLK's edge through the clock tree, sar[6]'s flip-flop and its buffer (`openroad -no_init -exit scripts/logic_sta.tcl`).
- The supply current: the bench, then with its 14 words, gives 19.10 uA at 9 MHz. The block's sign-off computes 0.0345 mW at tt_025C_1v80 from the Verilog bench's activity with extracted parasitics (power_mw in runs/signoff.csv), which is 19.17 uA from 1.8 V.

At 1.2 V the current falls to 12.26 uA at tt, 0.64 of its 1.8 V value, close to the 0.67 that C V f gives for the supply ratio alone.

### Planted fault

tests/faults/dac_bit7_gated.patch makes DAC bit 7 the OR of SAMPLE and register bit 7 (and DN[7] its complement). At the edge from step 0 to step 1, SAMPLE falls as the register's bit 7 rises, and the OR could drop for a moment while the sampling switches open. On the routed block it does not. The two flip-flops share the clock tree and switch within a gate delay of each other, and the DAC outputs moved by no more than 2.2 mV around that edge after extraction, less than without the patch. The fault is caught in reset instead, where SAMPLE and the register are both low, so the OR puts 0 on DAC bit 7 where Table 1's reset state needs mid-scale. The block's Verilog bench fails on it (the fault entry of signoff/sar_logic.toml, fails = "bench", which CI runs), and so does the row table1_errors of signoff/sar8.toml. The entry of signoff/sar8.toml rebuilds the block in a copy and runs the logic bench at the three corners, which took about 30 minutes in `signoff run signoff/sar8.toml --only faults` with the bench's former 14 words, so it is marked for releases only. In that run the patched, extracted block gave table1_errors of 2 at tt, ss and ff (DP[7] and DN[7] in the two steps of reset), dac_hold_glitch_v of 1.98, 2.16 and 1.70 mV, and clk_to_dac_ns of 4.85, 6.54 and 3.50 ns (now on DP[7], behind the OR). The race itself is not caught by any row, because it does not appear in this layout.
