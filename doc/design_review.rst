Design review findings
======================

A design review of sar8 before any block was built found eleven faults, and the design was changed for each. This table names, for each finding, the test or run that covers it in this repository, or says that it is still open and which part of the work will cover it. A second review, made by reading the design and not by simulation, added two cases, listed after it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Finding
     - Covered by
   * - 1
     - The transfer equation scaled the input by the top-plate attenuation, and zero input is the 127/128 threshold.
     - Partly. tests/test_cdac_equations.py checks the transfer equation with Cp at 5 % of Cs against a hand calculation and against the charge on two floating arrays switched from mid-scale, and the linearity loop puts zero input at the 127/128 threshold (tests/test_linearity.py). On the extracted converter the carries bench of signoff/sar8.toml fits the weights, the input gain, the pedestal and the comparator's offset from the settled top plates of a fit run, places inputs 0.25 LSB each side of five major carries where the loop puts them, and all ten convert to the loop's word at tt, ss and ff (rows carry_errors and carry_table1_errors of the conversion bench; the converter's notes, section Conversion at transistor level). The same bench converts the centres of codes 1, 254, 127 and 128 at 1.5 MS/s, and every code is the loop's at each corner (sample_rate 1.5 MS/s).
   * - 2
     - trnoise does not repeat under a fixed seed.
     - The comparator's noise source is trrandom (type 2). tests/test_noise_static.py checks that one source gives the same samples twice under one seed, and tests/test_comparator_benches.py that the comparator_noise bench gives the same figure twice. tests/test_search_comparator.py runs a four-trial search of the comparator twice with one seed and compares the size table, the sizing record and the netlist byte for byte, and shows that a search stopped after one trial, with a candidate left running, resumes to the same files.
   * - 3
     - CI did not fit in 60 minutes.
     - Partly. The CI cost notes hold the measured cost of every step, with the converter's conversion and FFT benches. The FFT and the conversion bench's fit hold the logic as its RTL through d_cosim, and the logic bench converts six words where it converted 14, so CI stays inside 60 minutes on 8 cores, but it passes the 45 minutes at which a remedy must be chosen before more benches come; the CI cost notes say which steps would move. The layout faults are planted in the cdac cell.
   * - 4
     - A coupling budget per bit line lets DNL reach -0.8 LSB.
     - tests/test_cdac_equations.py tests the carry budget with a case at 0.15 unit and one just past it, and eight lines at 0.1 unit, which miss it. The linearity bench runs on the extracted cdac cell, whose extraction keeps the bit-line coupling, and prints the carry error (0.030 unit in `signoff sim signoff/sar8.toml linearity`). The CDAC notes, section Layout, give the coupling of each bit.
   * - 5
     - The search was penalised only at the noise limit.
     - The design targets (noise 0.2 LSB, offset 3 mV, decision time 5 ns) are in specs/sar8_1v2.toml apart from the locked limits, and `brusar verify` marks every figure that misses its target. `brusar size comparator` scores every candidate against these targets at its worst corner, and its best candidate meets the noise, decision-time and input targets at every corner (0.033 LSB and 4.19 ns at ss as the search found them; 0.026 LSB and 4.20 ns at ss after extraction). The offset target is missed, and the row stays open with its figure; the comparator notes, section Offset against the top plate's parasitic budget, give what meeting it would cost.
   * - 6
     - The comparator_pair_minimum fault cannot fail the noise row.
     - Measured with the comparator_noise bench at ss on the searched comparator. The patched schematic gives 0.059 LSB against the 0.3 LSB row, so the fault is not caught, and on the patched layout the bench stops because the trip point lies outside its 32 mV search range. The fault stays on the pending list with these figures and is not a fault entry. The design was not changed. The figures and the runs are in the comparator notes, section Planted faults.
   * - 7
     - msb_unit_missing in one array alone gives exactly -0.5 LSB.
     - The generator draws both arrays, the N array as the mirror of the P array, so the msb_unit_missing patch removes the unit from both. tests/test_linearity.py holds the hand cases, -1.0 LSB with the unit missing from both arrays and -0.5 LSB from one. The fault entries msb_unit_missing_lvs and msb_unit_missing_dnl in signoff/sar8.toml must fail lvs and spec:dnl.
   * - 8
     - The best-corner patch could blind its own judge.
     - `brusar verify` judges every row of results.csv on its own (tests/test_verify.py, with unequal values in both orders). `brusar verify comparator` first simulates the worst value that the sizing recorded for each figure again with the batch benches, and picks the worst by its own table (brusar/resimulate.py), not by brusar/corners.py. The fault entry optimiser_best_corner plants a best-corner aggregate, runs a 20-trial search with seed 11, and `brusar verify comparator --record` rejects its record on all seven figures. tests/test_corners.py and tests/test_resimulate.py test both pickers with unequal values in both orders.
   * - 9
     - The common-centroid check could never pass.
     - Bit 1 takes one diagonal of the four centre places, and bit 0 with the terminating unit the other. tests/test_layout_centroid.py checks each limit of brusar.layout.centroid with a case at it and one just past it, and the check passes on the drawn cell (bit 0 and the terminating unit each at 0.7071 pitch, together on the centre).
   * - 10
     - The bootstrap switch overstressed a device, and reset left the bootstrap capacitor uncharged.
     - The bootswitch cell has a cascode nfet_01v8 with its gate on VDD above the discharge device, and its boost and charge PMOS sit in an n-well on the capacitor's top plate. Reset holds the hold phase and the switches bench discards its first conversion. The bench prints stress_v over full-scale steps to both rails and a full-scale sine, and the row switch_stress in signoff/sar8.toml holds it at 1.98 V. After extraction it gives 1.555, 1.577 and 1.593 V at tt, ss and ff, and 1.582 V at the fast, hot, low-supply crossing (ff, 110 C, 1.14 V) and 1.509 V at ss and -40 C (`signoff sim signoff/sar8.toml switches`, with `--at` for the crossings). On the schematics it gives 1.795 V at tt and 1.810 V at ff (`signoff sim signoff/sar8.toml switches --schematic`). The sampling switches notes, sections Figures after extraction and Crossings, give the figures and the runs.
   * - 11
     - A 4.5 um pitch leaves no room for met3 between MIM units.
     - Met3 is kept out of the array except the bottom plates, and the bit lines run on met1 under a met2 shield, so the pitch is 4.395 um for a 2.65 um unit. DRC of the cdac cell passes in `signoff run signoff/sar8.toml`. The area row is open until the top cell is drawn.

Second review
-------------

A second review read the design and the specification and simulated nothing. Both of its cases concerned parts that were not built then, so each rule was written into the pending row of the part that must keep it, until the part was built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 60

   * - #
     - Case
     - Rule and where it stands
   * - 1
     - At the edge from step 0 into step 1, SAMPLE falls as register bit 7 rises. If the DAC's bit 7 is SAMPLE OR register bit 7, a race can drop it for a moment and move the top plates while the sampling switch opens.
     - The SAR logic drives the DAC from flip-flops with no gating after them, set to 1000 0000 on entering step 0 and held through step 1, whose trial code is the same (rtl/sar_logic.v; bits 6 to 0 share their flip-flops with the register, which equals the DAC there in every step). The sar_logic bench of signoff/sar8.toml runs the extracted block at 1.2 V at tt, ss and ff, and the row dac_hold_glitch holds every DAC output within 0.12 V of its rail from 5 ns before to 20 ns after each edge from step 0 to step 1 (4.4 to 5.8 mV in `signoff sim signoff/sar8.toml sar_logic`). The planted fault dac_bit7_gated makes DAC bit 7 the OR of SAMPLE and register bit 7. On the routed block the OR shows no excursion at that edge (2.2 mV at most after extraction at tt, ss and ff), so the race that this case fears does not appear there, and the fault is caught instead in reset, where the OR gives 0 and the reset state needs mid-scale: by the bench in signoff/sar_logic.toml, which CI runs, and by spec:table1_errors in signoff/sar8.toml, whose entry runs at a release because it rebuilds the block and runs the logic bench at three corners again (about 30 minutes with the bench's former 14 words).
   * - 2
     - Top-cell wiring can add coupling to the bit lines that the cdac cell's dnl and inl rows never see. The conversion bench measures the same wrong weights and places its inputs at the codes they predict, so sample_rate passes, and SNDR can still pass with a DNL over 0.5 LSB.
     - The conversion bench measures the weights of the extracted sar8 itself, with the top cell's wiring on the top plates, from its own conversions (the converter's notes, section Conversion at transistor level). Its weights are smaller than the cdac cell's by one factor for bits 7 to 1 at each corner (39 to 52 fF added to each top plate), so the top cell adds a gain error and no difference between the bits that the fit resolves. The bench takes DNL and INL from these weights through the loop of brusar/measure/linearity.py (dnl_lsb_top 0.019, 0.019 and 0.022 LSB and inl_lsb_top 0.021, 0.019 and 0.025 LSB at tt, ss and ff in `signoff sim signoff/sar8.toml conversion`), and prints a sample rate of 0 when either passes 0.5 LSB (tests/test_conversion.py holds 0.5001 LSB of either sign against 0.5).
