Sizing
======

The X1 cells are sized for low switching energy with a switching threshold at mid-supply. We repeat the threshold sweep of the logic gate notes (sections [2NOR], [3NAND] and [3NOR]) for SG13G2 at 1.2 V. The notes' widths come from another process and are used as context only.

In every X1 cell the NMOS is held at 0.30 um, the least contacted width, and the PMOS width is stepped. A wider NMOS in a NAND would only lower its threshold.

Method
------

- One input is swept from 0 to VDD in 0.01 V steps by a DC analysis, with each other input at the level that lets the swept pin switch the output. The switching threshold is the input voltage at which the output crosses VDD/2 of the corner.
- Every pin is swept in every such side state. A NAND or NOR has one state a pin, with the other inputs high for a NAND and low for a NOR.
- ``python -m cistack.threshold --size CELL`` copies the schematic once for each PMOS width from 300 to 1800 nm on the 5 nm grid (301 widths) and runs all copies in one ngspice deck at the typical corner. A width is kept when the lowest and the highest threshold of the cell both lie in the window of the row ``threshold_CELL`` (0.57 V to 0.63 V). Of the kept widths the one whose range is centred nearest to 0.60 V is chosen, and of two equally centred widths the narrower.
- The schematic takes the chosen width, and ``python -m cistack.threshold --extracted INV_X1 NAND3_X1 NOR3_X1`` repeats the sweep on ``build/extracted/CELL.spice`` at both corners.
- ``benches/threshold.sp`` is the same bench for signoff. It is written by ``python -m cistack.threshold --deck`` from the cell table and the schematics, for every logic cell of ``signoff/cistack.toml``, and prints each threshold under its cell's name (``NAND3_X1 = 0.601169``). The rows ``threshold_CELL`` bind at the typical corner only. At the slow corner (1.08 V, 125 °C) the kit's own inverter switches at 0.545 V, so those values are reported here without a bound.

Widths
------

.. list-table::
   :header-rows: 1
   :widths: 14 16 16 14 14 26

   * - Cell
     - NMOS (um)
     - PMOS (um)
     - Widths in the window (nm)
     - Area (um2)
     - Kit cell, NMOS / PMOS (um), area (um2)
   * - INV_X1
     - 0.30
     - 0.425
     - 300 to 720
     - 7.26
     - sg13g2_inv_1, 0.74 / 1.12, 5.44
   * - INV_X4
     - 0.985 a finger, three fingers
     - 1.385 a finger, three fingers
     - 795 to 1800 a finger
     - 12.10
     - sg13g2_inv_4, 0.74 / 1.12 a finger, four fingers, 10.89
   * - NAND3_X1
     - 0.30, three in series
     - 0.365, three in parallel
     - 300 to 555
     - 12.10
     - sg13g2_nand3_1, 0.74 / 1.12, 9.07
   * - NAND4_X1
     - 0.30, four in series
     - 0.345, four in parallel
     - 300 to 505
     - 14.52
     - sg13g2_nand4_1, 0.74 / 1.12, 10.89
   * - NOR3_X1
     - 0.30, three in parallel
     - 0.525, three in series
     - 355 to 785
     - 12.10
     - sg13g2_nor3_1, 0.77 / 1.12, 9.07
   * - AOI21_X1
     - 0.30, A1 and A2 in series, B alone
     - 0.45, A1 and A2 in parallel, B in series
     - 300 to 655
     - 12.10
     - sg13g2_a21oi_1, 0.74 / 1.12, 9.07
   * - AOI22_X1
     - 0.30, two pairs in series
     - 0.43, A1 and A2 in parallel at VDD, B1 and B2 in parallel at Y
     - 300 to 640
     - 14.52
     - sg13g2_a22oi_1, 0.74 / 1.12, 10.89
   * - OAI211_X1
     - 0.30, B and C in series, then A1 and A2 in parallel at VSS
     - 0.395, A1 and A2 in series, B and C alone
     - 300 to 555
     - 14.52
     - none; sg13g2_o21ai_1 for context, 0.74 / 1.12 at 0.15 um length, 9.07
   * - NOR2_X2
     - 0.74 a finger, two fingers an input
     - 1.165, two chains of A and B in series
     - 735 to 1800
     - 14.52
     - sg13g2_nor2_2, 1.48 / 2.24 an input, 10.89
   * - BUF_X4
     - 0.985 a finger, one finger and three
     - 1.385 a finger, one finger and three
     - 770 to 1800
     - 14.52
     - sg13g2_buf_4, 0.74 and 2.96 / 1.68 and 4.48, 14.52

Our cells are 5.04 um tall against the kit's 3.78 um. NAND3_X1, NOR3_X1 and AOI21_X1 have the kit cells' width (five sites, 2.40 um), and INV_X1 is three sites (1.44 um) against the kit inverter's 1.44 um. NOR2_X2 is six sites as the kit's, and BUF_X4 is six sites against the kit's eight, so it has the kit buffer's area.

The X2 and X4 cells keep the kit's total NMOS width for their drive (1.48 um an input for NOR2_X2, 2.96 um in the output stage of BUF_X4) and step the PMOS like the X1 cells. Our 1.80 um bands hold fingers about twice as long as the kit's, so BUF_X4 needs three output fingers where the kit has four. Its three NMOS fingers of 0.985 um give 2.955 um, the nearest width on the grid. Both stages of BUF_X4 use one finger width a strip, so the PMOS of both is stepped together. The first stage has 2.37 um of gate against 2.42 um in sg13g2_buf_4. In NOR2_X2 each input has two fingers, because one NMOS finger of 1.48 um would fit but its PMOS of about 2.3 um would not.

INV_X4 keeps the kit's total NMOS width for four units of drive (2.96 um in sg13g2_inv_4, 2.955 um here, the nearest on the grid in three fingers) and steps its PMOS like the X1 cells. Its finger count comes from the study below. NAND4_X1 is sized like NAND3_X1. Its four series NMOS lower the threshold of a PMOS of a given width less than one would guess: the study centres it at 0.345 um, 20 nm narrower than NAND3_X1.

Pin B of AOI21_X1 switches in three side states. With A1 = A2 = 0 both parallel PMOS feed the pull-up and B's threshold is 5 mV higher than in the states 01 and 10, where one PMOS does. The study sizes on the lowest and the highest of all five sweeps.

AOI22_X1 and OAI211_X1 are sized the same way on all their sweeps, 12 and 8. Every pin of AOI22_X1 switches in three side states. Where the other pair is fully off, both of its PMOS conduct, and the pin's threshold is higher than in the two states where one of them does, by 1.2 mV for A1 and A2 and by 4.3 to 5.1 mV for B1 and B2. The pair at the output (B1, B2) switches lower than the pair at VDD, and B2 at the rail end of its NMOS stack lowest (0.5947 V). The study centres the range at 0.43 um, close to AOI21_X1's 0.45 um, since both pull-ups have two PMOS in series. In OAI211_X1, A1 and A2 switch in one state each and B and C in three. With A1 = A2 = 1 both parallel NMOS conduct and B and C switch about 3 mV lower. The pull-down has three NMOS in series against two PMOS in the longest pull-up path, so the PMOS centres at 0.395 um. A2, whose PMOS sits at the output end of the series pair, switches lowest (0.5910 V), and B at the output end of the NMOS stack highest (0.6086 V). The stacks follow sg13g2_a22oi_1 and sg13g2_o21ai_1. A1 is at the output end of its NMOS pair and the PMOS pair of A1 and A2 sits at VDD, and in OAI211_X1 the parallel NMOS pair sits at VSS with B at the output end. Our B pair puts B1 at the output end, as the A pair does, where the kit's puts B2.

Finger count of INV_X4
----------------------

``python -m cistack.fingers INV_X4`` splits the kit cell's NMOS (2960 nm in all, read from the kit's CDL) into 1 to 10 equal fingers on the grid. For each count it steps the PMOS finger from 300 nm to 4480 nm (the kit cell's whole PMOS) on the 5 nm grid by the study's method, at the typical corner, and centres the threshold. It then draws the cell with ``cistack.cells.inv`` at those widths. A count passes when its centred PMOS exists and the generator draws it; of the passing counts the one of fewest sites is kept, and of two as narrow the one of fewer fingers. The generator refuses a finger longer than 1660 nm in either strip. Each strip touches the gap between the bands, where the input pad and the output lane run, and a contact column off the rail must keep M1.b from the rail. It also refuses a finger below the least contacted width.

.. list-table::
   :header-rows: 1
   :widths: 8 12 14 14 52

   * - Fingers
     - NMOS a finger (nm)
     - Centred PMOS a finger (nm)
     - Threshold, tt (V)
     - Result
   * - 1
     - 2960
     - 4480, the top of the range
     - 0.5928
     - refused: the NMOS finger is longer than 1660 nm. At a PMOS finger of 1660 nm the threshold would be 0.5410 V.
   * - 2
     - 1480
     - 2230
     - 0.6000
     - refused: the PMOS finger is longer than 1660 nm. At 1660 nm, the longest finger that fits, the threshold is 0.5845 V.
   * - 3
     - 985
     - 1385
     - 0.6000
     - 5 sites, 2.40 um, chosen
   * - 4
     - 740
     - 1005
     - 0.6001
     - 6 sites
   * - 5
     - 590
     - 785
     - 0.5999
     - 7 sites
   * - 6
     - 495
     - 655
     - 0.5999
     - 8 sites
   * - 7
     - 425
     - 565
     - 0.5998
     - 9 sites
   * - 8
     - 370
     - 500
     - 0.6000
     - 10 sites
   * - 9
     - 330
     - 455
     - 0.5999
     - 11 sites
   * - 10
     - 295
     - none
     - none
     - refused before any simulation: 295 nm is below the least contacted width of 300 nm

- Three fingers is the least count whose centred PMOS fits the band, and five sites (2.40 um) against the kit's 2.88 um. Each added finger adds one contacted column to both strips and one site.
- Two fingers with the PMOS cut to 1660 nm would hold the window at 0.5845 V in four sites. The study centres the threshold and does not trade it for a site, so that count does not pass. Its pull-up would have 3.32 um of PMOS against 4.155 um in three fingers.
- The study's 1-finger row is centred at the top of the PMOS range and would need more. It is refused by the NMOS anyway.
- ``tests/test_fingers.py`` holds the choice to the narrowest passing count with the trials in either order, and holds the refusals: a finger of 1665 nm is refused and one of 1660 nm is drawn, and ten fingers are refused before any simulation.

Thresholds
----------

The schematic column comes from the study runs. The extracted columns come from ``python -m cistack.threshold --extracted`` on the netlists of ``signoff extract``, and the typical values equal those that ``signoff run signoff/cistack.toml`` printed for the rows ``threshold_INV_X1``, ``threshold_NAND3_X1`` and ``threshold_NOR3_X1``, which pass. On commit a0abc99 it printed 0.599954 V for ``threshold_INV_X4`` and 0.59527 to 0.60544 V for ``threshold_NAND4_X1``, and both pass. Extraction adds capacitance only, so the DC thresholds of schematic and layout agree to 0.1 mV. The rows of AOI21_X1, NOR2_X2 and BUF_X4 come from the study at their chosen widths and from ``python -m cistack.threshold --extracted AOI21_X1 NOR2_X2 BUF_X4``, and those of INV_X4 and NAND4_X1 from ``python -m cistack.fingers INV_X4``, ``python -m cistack.threshold --size NAND4_X1`` and ``python -m cistack.threshold --extracted INV_X4 NAND4_X1``. The rows of AOI22_X1 and OAI211_X1 come from ``python -m cistack.threshold --size AOI22_X1 OAI211_X1`` and ``python -m cistack.threshold --extracted AOI22_X1 OAI211_X1``.

.. list-table::
   :header-rows: 1
   :widths: 14 8 18 16 16 16

   * - Cell
     - Pin
     - Side state
     - Schematic, tt (V)
     - Extracted, tt (V)
     - Extracted, ss (V)
   * - INV_X1
     - A
     - none
     - 0.6001
     - 0.6001
     - 0.5449
   * - INV_X4
     - A
     - none
     - 0.6000
     - 0.6000
     - 0.5392
   * - NAND3_X1
     - A
     - B = C = 1
     - 0.6037
     - 0.6037
     - 0.5451
   * - NAND3_X1
     - B
     - A = C = 1
     - 0.6012
     - 0.6012
     - 0.5450
   * - NAND3_X1
     - C
     - A = B = 1
     - 0.5970
     - 0.5970
     - 0.5424
   * - NAND4_X1
     - A
     - B = C = D = 1
     - 0.6054
     - 0.6054
     - 0.5454
   * - NAND4_X1
     - B
     - A = C = D = 1
     - 0.6035
     - 0.6035
     - 0.5454
   * - NAND4_X1
     - C
     - A = B = D = 1
     - 0.5992
     - 0.5992
     - 0.5433
   * - NAND4_X1
     - D
     - A = B = C = 1
     - 0.5953
     - 0.5953
     - 0.5399
   * - NOR3_X1
     - A
     - B = C = 0
     - 0.6068
     - 0.6068
     - 0.5518
   * - NOR3_X1
     - B
     - A = C = 0
     - 0.5991
     - 0.5991
     - 0.5466
   * - NOR3_X1
     - C
     - A = B = 0
     - 0.5934
     - 0.5934
     - 0.5435
   * - AOI21_X1
     - A1
     - A2 = 1, B = 0
     - 0.6068
     - 0.6068
     - 0.5500
   * - AOI21_X1
     - A2
     - A1 = 1, B = 0
     - 0.6042
     - 0.6042
     - 0.5484
   * - AOI21_X1
     - B
     - A1 = A2 = 0
     - 0.5979
     - 0.5979
     - 0.5444
   * - AOI21_X1
     - B
     - A1 = 0, A2 = 1
     - 0.5930
     - 0.5930
     - 0.5411
   * - AOI21_X1
     - B
     - A1 = 1, A2 = 0
     - 0.5930
     - 0.5930
     - 0.5411
   * - AOI22_X1
     - A1
     - A2 = 1, B1 = B2 = 0
     - 0.6052
     - 0.6052
     - 0.5483
   * - AOI22_X1
     - A1
     - A2 = B2 = 1, B1 = 0
     - 0.6040
     - 0.6040
     - 0.5472
   * - AOI22_X1
     - A1
     - A2 = B1 = 1, B2 = 0
     - 0.6040
     - 0.6040
     - 0.5472
   * - AOI22_X1
     - A2
     - A1 = 1, B1 = B2 = 0
     - 0.6027
     - 0.6027
     - 0.5471
   * - AOI22_X1
     - A2
     - A1 = B2 = 1, B1 = 0
     - 0.6015
     - 0.6015
     - 0.5464
   * - AOI22_X1
     - A2
     - A1 = B1 = 1, B2 = 0
     - 0.6015
     - 0.6015
     - 0.5464
   * - AOI22_X1
     - B1
     - B2 = 1, A1 = A2 = 0
     - 0.6023
     - 0.6023
     - 0.5467
   * - AOI22_X1
     - B1
     - A2 = B2 = 1, A1 = 0
     - 0.5972
     - 0.5972
     - 0.5434
   * - AOI22_X1
     - B1
     - A1 = B2 = 1, A2 = 0
     - 0.5972
     - 0.5972
     - 0.5434
   * - AOI22_X1
     - B2
     - B1 = 1, A1 = A2 = 0
     - 0.5990
     - 0.5990
     - 0.5463
   * - AOI22_X1
     - B2
     - A2 = B1 = 1, A1 = 0
     - 0.5947
     - 0.5947
     - 0.5431
   * - AOI22_X1
     - B2
     - A1 = B1 = 1, A2 = 0
     - 0.5947
     - 0.5947
     - 0.5431
   * - OAI211_X1
     - A1
     - B = C = 1, A2 = 0
     - 0.5974
     - 0.5974
     - 0.5442
   * - OAI211_X1
     - A2
     - B = C = 1, A1 = 0
     - 0.5910
     - 0.5910
     - 0.5394
   * - OAI211_X1
     - B
     - A2 = C = 1, A1 = 0
     - 0.6086
     - 0.6086
     - 0.5496
   * - OAI211_X1
     - B
     - A1 = C = 1, A2 = 0
     - 0.6086
     - 0.6086
     - 0.5496
   * - OAI211_X1
     - B
     - A1 = A2 = C = 1
     - 0.6057
     - 0.6057
     - 0.5476
   * - OAI211_X1
     - C
     - A2 = B = 1, A1 = 0
     - 0.6063
     - 0.6063
     - 0.5488
   * - OAI211_X1
     - C
     - A1 = B = 1, A2 = 0
     - 0.6063
     - 0.6063
     - 0.5488
   * - OAI211_X1
     - C
     - A1 = A2 = B = 1
     - 0.6032
     - 0.6032
     - 0.5471
   * - NOR2_X2
     - A
     - B = 0
     - 0.6040
     - 0.6040
     - 0.5439
   * - NOR2_X2
     - B
     - A = 0
     - 0.5961
     - 0.5961
     - 0.5390
   * - BUF_X4
     - A
     - none
     - 0.5998
     - 0.5998
     - 0.5374

- In both cells the swept device at the rail end of the series stack has its source on the rail and drives hardest. That pulls the threshold of NAND3_X1 down at C (0.5970 V) and that of NOR3_X1 up at A (0.6068 V). The device at the output end has the other two between its source and the rail and moves the threshold furthest the other way.
- NAND4_X1 follows NAND3_X1 with one more step: D at the rail end switches lowest (0.5953 V) and A at the output end highest (0.6054 V), a spread of 10.1 mV.
- The spread between pins is 6.7 mV for NAND3_X1 and 13.4 mV for NOR3_X1, so every pin can lie inside the window with room on both sides. Neighbouring widths move the range by 0.5 to 0.7 mV for each 5 nm step.
- ``tests/test_hand_checks.py`` runs NAND3_X1 pin B again with a 1 us ramp in a transient on the same extracted netlist. The output starts high and ends low, and the crossing lies at 0.6016 V against 0.6012 V from the DC sweep.

Low-leakage option set
----------------------

INV_X1_LL, NAND3_X1_LL, NOR3_X1_LL and AOI21_X1_LL have the function and pins of the cell they replace and are sized for logic that sits idle at the slow corner (1.08 V, 125 °C), where leakage is what it spends. The NMOS stays at 0.30 um, and the levers are the PMOS length and width, and a lone NMOS, one that joins the output to VSS on its own, split into a series pair on the same gate. A longer NMOS is no lever, because the kit's lv NMOS leaks more as it gets longer. An NMOS that already sits in a series stack is not split.

``python -m cistack.lowleak --size CELL --table FOLDER`` writes every candidate of the standard cell's schematic: PMOS lengths of 130 nm and 150 to 1500 nm in 50 nm steps, PMOS widths of 300 to 800 nm in 20 nm steps, each with the lone NMOS kept and split where the cell has one. It runs each length's candidates in their own folder, with the thresholds from the DC bench above at the typical corner and the leakage of every input state at slow_1p08V_125C, each state an instance on its own supply in one operating point. Of the candidates whose thresholds all lie in the window of the variant's row ``threshold_CELL``, the one with the least mean leakage over the input states is kept. The tables below list every candidate with its lowest and highest threshold and its mean and worst-state leakage.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 16 12 12 10 16

   * - Variant
     - NMOS split
     - PMOS l / w (um)
     - Thresholds (V)
     - Mean (pW)
     - Standard (pW)
     - Ratio
     - Candidates in the window
   * - INV_X1_LL
     - yes
     - 0.80 / 0.30
     - 0.5729
     - 36.82
     - 104.57
     - 2.84
     - 772 of 1508
   * - NAND3_X1_LL
     - no
     - 0.20 / 0.30
     - 0.5759 to 0.5804
     - 58.53
     - 73.80
     - 1.26
     - 259 of 754
   * - NOR3_X1_LL
     - yes
     - 0.40 / 0.30
     - 0.5740 to 0.5952
     - 87.62
     - 191.67
     - 2.19
     - 391 of 1508
   * - AOI21_X1_LL
     - yes
     - 0.20 / 0.30
     - 0.5720 to 0.6065
     - 94.04
     - 159.42
     - 1.70
     - 299 of 1508

The figures are schematic values at slow_1p08V_125C from the study runs, and the standard cells' means come from the same bench on their committed schematics. No variant reaches the target of three times less mean leakage than its standard cell. Every kept candidate has the least PMOS width, 0.30 um, and its lowest threshold sits near the window's lower edge of 0.57 V. A longer PMOS weakens the pull-up, which lowers the threshold. Past the kept length, a candidate in the window needs a wider PMOS, and the width costs more leakage than the length saves (NAND3_X1_LL at 0.25 / 0.32 um leaks 58.80 pW against 58.53 pW).

- INV_X1_LL comes closest (2.84 times). With its input high the PMOS is off and leaks 56.9 pW even at 0.80 um, because 0.30 um is the least contacted width and a longer PMOS of that width pulls the threshold below 0.57 V. Splitting the NMOS cuts the input-low state from 39 to 16 pW and lets the PMOS grow longer, since the weaker pull-down raises the threshold.
- NAND3_X1_LL gains least (1.26 times). Its worst state has all inputs high and three PMOS off in parallel (299 against 422 pW). The three series NMOS already pull the threshold low, so at 0.30 um the PMOS can only reach 0.20 um before the lowest threshold leaves the window. Design-review finding 24 foresaw this cell as the weak one.
- NOR3_X1_LL and AOI21_X1_LL gain 2.19 and 1.70 times. In NOR3_X1_LL the split NMOS pairs cut the state with every input low (40.3 against 118 pW on the extracted netlists at ss, from the datasheets), and the 0.40 um PMOS stack the states with the output low (171 against 369 pW with A high alone). In AOI21_X1_LL only B's NMOS is split, and its worst state, A1 and A2 high with B low, still leaks 236 against 390 pW.

On the extracted netlists, ``signoff run signoff/cistack.toml`` on commit 20e73cd measured 2.85, 1.26, 2.19 and 1.70 times with ``benches/leakage.sp`` (rows ``leakage_CELL``), within 0.5 % of the schematic values. The shortfall stands in ``signoff/pending`` as a row for each variant with those values. The same run found every threshold of the variants in the window at the typical corner, the lowest 0.5720 V (AOI21_X1_LL, A2) and the highest 0.6065 V (AOI21_X1_LL, B with A1 = A2 = 0).

.. include:: lowleak/INV_X1_LL.rst

.. include:: lowleak/NAND3_X1_LL.rst

.. include:: lowleak/NOR3_X1_LL.rst

.. include:: lowleak/AOI21_X1_LL.rst

Flip-flop
---------

DFF_X1 is a static master-slave pair of transmission-gate latches with its own clock inverters (``cells/DFF_X1.spice``). The master is open while CLK is low and holds through a clocked inverter while CLK is high, and the slave is open while CLK is high. D enters through an inverter, so the pin is a gate and the data never drives a latch node directly. Q is driven from the slave's inverted node by an inverter of the X1 family, so the stored value is never loaded by the output. The feedback is clocked, so a transmission gate never fights the inverter that holds its node, and no device needs to be stronger than another for the cell to be written.

Every device is 0.30 um wide, the least contacted width, except the output PMOS, which has INV_X1's 0.425 um so that Q drives as INV_X1 does. There is no threshold row, because D does not move Q in a DC sweep at either clock level. Its Liberty comes from the flip-flop benches (``doc/characterisation.rst``).

``cistack.cells.dff`` draws it in 15 sites (7.20 x 5.04 um, 36.3 um²), against 12.96 x 3.78 um (49.0 um²) for the kit's sg13g2_dfrbpq_1, which also has a reset. Both networks have the same graph, so one order of columns serves both strips. The main strip holds the input inverter, the two latches and the slave's inverter, and a short strip after one diffusion break holds the output inverter and the second clock inverter. The four clock gates carry different nets on their NMOS and PMOS halves. Poly bars below the NMOS and above the PMOS carry clkn and clkp along the cell, and each clock crosses between the bands once on Metal1. The generator works out each net's role from how the devices connect, and it refuses a schematic that is not this flip-flop or that captures on the falling edge. The cell uses Metal1 and poly only, and its pins CLK, D and Q each hold a Via1 landing on their own Metal2 track. Before it joined the library, a scratch run (``signoff run --only drc,lvs,abutment,lef`` on a configuration of DFF_X1 and TAP) passed the kit's DRC, LVS (24 devices and 5 ports), abutment and the LEF check, and ``signoff run signoff/cistack.toml`` now judges it with the other cells. The output PMOS is drawn as a 0.30 um strip device with an added active rectangle, because ``cistack.mos`` draws one width a strip, so the variant naming test never sees a 0.425 um request of it.

Placement
---------

``cistack.cells.gate`` draws a NAND or a NOR as one strip of series devices and one of parallel devices, with the gates of both strips in line. The series stack keeps the schematic's order, because netgen matches a series stack only in the order in which it is drawn. Its rail end sits on the left, the input pads lie on one Metal1 track between that strip and its rail, and each pin runs right to the nearest free Metal2 track. The parallel strip sits beside the gap between the bands, with its outputs joined on the Metal1 track in the gap, which also carries the output pin. A NOR is the NAND's picture turned upside down. Uncontacted stack columns are drawn as wide as contacted ones (``_g380`` in the variant name), so that both strips keep one gate pitch.

The schematics keep the kit's stack orders, with A at the output end of the NAND3_X1 and NAND4_X1 pull-downs and C at the output end of the NOR3_X1 pull-up. NAND and NOR are symmetric in their inputs, so another order of a stack is the same cell with its pins renamed. It has the same widths and the same set of thresholds, and only moves the fastest arc to another pin. The input at the output end switches fastest (A falling in 186.8 ps against C in 197.4 ps on NAND3_X1 at 10 fF), because the stack's inner nodes have settled when it arrives, so it should take the latest signal.

The placement candidates are the schematic's order and its mirror. At the study's widths every device fits its 1.80 um band in one finger, and a second finger would add a diffusion column to each strip, so no finger count above one is a candidate. ``python -m cistack.placement NAND3_X1 NAND4_X1 NOR3_X1`` writes the candidates under ``build/placement/``, and ``signoff run signoff/placement.toml --only drc,lvs`` judged them (last run on the sources of the INV_X4 and NAND4_X1 commit).

.. list-table::
   :header-rows: 1
   :widths: 16 20 10 10 12 32

   * - Candidate
     - Series order, left to right
     - Sites
     - Width (um)
     - drc
     - lvs
   * - NAND3_X1_P1
     - VSS, C, B, A, Y
     - 5
     - 2.40
     - pass
     - pass
   * - NAND3_X1_P2
     - Y, A, B, C, VSS
     - 5
     - 2.40
     - pass
     - fail, C and VSS shorted
   * - NAND4_X1_P1
     - VSS, D, C, B, A, Y
     - 6
     - 2.88
     - pass
     - pass
   * - NAND4_X1_P2
     - Y, A, B, C, D, VSS
     - 6
     - 2.88
     - pass
     - fail, D and VSS shorted
   * - NOR3_X1_P1
     - VDD, A, B, C, Y
     - 5
     - 2.40
     - pass
     - pass
   * - NOR3_X1_P2
     - Y, C, B, A, VDD
     - 5
     - 2.40
     - pass
     - fail, A and VDD shorted

In the mirrored placements the last input pin runs into the rail's Metal1 on the right, which LVS reports as a short. The three cells keep the first candidate, which ``cistack.cells.gate`` draws by default. The strip sets the width, 1.83 um of active plus the two side margins, so five sites is the least for three contacted parallel devices in one strip. NAND4_X1 has 2.34 um of active and six sites, as wide as sg13g2_nand4_1.

The other central cells have generators of their own, and each reads its devices, nets and sizes from the schematic.

- ``cistack.cells.inv`` draws INV_X1 in one finger a strip and INV_X4 in three. Both strips touch the gap between the bands. The columns run rail, Y, rail, Y, so the input pad sits left of the first gate over a rail column, whose Metal1 leaves the gap free. A poly bar in the gap joins the gates, and the output lane in the pad's Metal1 row joins every Y column of both strips. For INV_X4 five sites is the least that leaves a Metal2 track for the pad inside the side margins.
- ``cistack.cells.aoi`` draws AOI21_X1 in five sites. The NMOS strip holds VSS, the A2 and A1 pair in the schematic's order, the output and B, with VSS at both ends. The PMOS strip holds the parallel pair around VDD and B from their common node to the output, so the common node appears in two columns. It is strapped on Metal1 between the strips, below the output lane. The pads of A2 and A1 lie under the NMOS, and the pad of B lies above the PMOS, because the right VSS column crosses the row under the NMOS next to B's gate.
- AOI22_X1 and OAI211_X1 come from the same module in six sites each, with four gates straight through both strips. Each strip holds 2.34 um of active, as in NAND4_X1, so six sites is the least that holds it with the side margins.

  - AOI22_X1: the NMOS strip holds VSS, the A2 and A1 pair, the output, the B1 and B2 pair and VSS again. The PMOS strip holds the common node of the two parallel pairs, VDD, the common node, the output and the common node. The VDD column blocks a strap above the strip on the left and the output column one below it on the right, so the common node is strapped below the strip between its first two columns and above it between its last two. The upper strap runs between the PMOS contacts and the pads of B1 and B2, which lie above the PMOS because the right VSS column crosses the row under the NMOS. A PMOS wider than 635 nm leaves no room for it.
  - OAI211_X1: the NMOS strip holds the output, B and C in the schematic's order, the pair's common node, VSS and the common node again. The two common-node columns are strapped above the NMOS, over the VSS column, and the output lane runs one track higher and joins the output column of the NMOS with both of the PMOS. The PMOS strip holds VDD, B, the output, C, VDD, A1, the pair's inner node and A2 to the output. The pads of B, C and A2 lie under the NMOS. A1's pad lies above the PMOS, because the VSS column crosses the lower row next to its gate. Where the output pin's Via1 landing stands closer than M1.b to the last output column, the landing is widened to the column.
- ``cistack.cells.wide`` draws NOR2_X2 and BUF_X4 in six sites each. NOR2_X2 has four gates (B, A, A, B) over an NMOS strip of parallel fingers and two PMOS chains that share VDD in the middle. The two A gates are joined by a poly bar under the NMOS and the two B gates by Metal1 above the output lane. BUF_X4 has the first stage's gate and the three output fingers in one strip, with the inner node in the end column and a poly bar joining the output gates between the strips.
- ``cistack.cells.lowleak`` draws the low-leakage variants. Their PMOS is longer than their NMOS, and a split NMOS puts two gates where the PMOS strip has one, so no gate runs straight through both strips. Each input's gates in both strips are joined by a poly bar in the gap between the bands, and the strips are placed so that the gates of one input stand over each other. In NAND3_X1_LL the inner columns of the NMOS stack are widened to the PMOS pitch (``_g450`` at a PMOS of 0.20 um), so each NMOS gate stands under its PMOS. In NOR3_X1_LL the PMOS stack's inner columns are widened to the pitch of the NMOS pairs, and each PMOS gate stands over the middle of its pair. The cells take more sites than the ones they replace: INV_X1_LL four against three, NAND3_X1_LL six against five, NOR3_X1_LL seven against five and AOI21_X1_LL six against five. The generator refuses an input whose poly would come nearer than Gat.b to its neighbour's in the gap, and picks each pin's Metal2 track so that the pin keeps M1.b from the rail columns.
- In every new cell a contact column that is not on a rail keeps M1.b from the rail, so strips are moved inwards from the band edges where the rails would come too near.
- TIE (``cistack.cells.tie``, three sites) holds one NMOS and one PMOS whose gates are held by each other's drains, so no gate meets a rail. FILL_X1, FILL_X2 and FILL_X4 (``cistack.cells.fill``) hold the rails, NWell and pSD over one, two and four sites, and nothing else.

The kit's DRC, LVS, abutment and LEF checks judged each generator in ``signoff run signoff/cistack.toml``. No alternative placements were drawn for these cells. AOI21_X1 and AOI22_X1 are as wide as their kit counterparts, and NOR2_X2 and BUF_X4 are set by their fingers.
