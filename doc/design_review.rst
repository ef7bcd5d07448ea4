====================
axlift design review
====================

1. Design
=========

axlift is a SKY130 cell library that lifts signals from a switchable VDDL
island to VPWR = 1.8 V and clamps them while the island sleeps. Its cells abut
sky130_fd_sc_hd, and every cell with an island is double height, with the
island as a separate n-well stripe fed from its own met2 track. An 8-bit
crossing tiled from these cells is compared with the same register built from
the kit's cells.

2. Findings on the plan
=======================

Each finding below came from a failing case worked through the plan to a
figure before any design work. All nine were accepted and the plan was
changed. axlift_lslh_1, axlift_iso0_1 and axlift_lsiso_1 are now built and
pass their checks at the six corners, and the last column of the table below
tells whether each covering test exists yet.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 4 14 24 7 24 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - R1
     - No VDDL island fits a single-height cell.
     - An island of nwell.1 width that keeps nwell.2a from the n-well of the
       flipped row above reaches down to within 0.42 um of VGND. The island
       of a mirrored cell below is then at most 0.84 um away, against
       nwell.2a. Moved onto the rail, the island comes within 0.235 um of a
       kit cell's n-diffusion, against diff/tap.9.
     - high
     - Island cells are double height on unithddbl, with the island a
       vertical stripe across the VPWR band (y = 1.305 um to 4.135 um).
     - drc and abutment of axlift_lslh_1. Routed block of three or more rows
       with island cells stacked and beside kit cells.
     - drc, abutment, routed block: yes.
   * - R2
     - The corners missed the worst case of the DCVS pair.
     - A plain pair at VDDL = 0.90 V fell in 1.2 ns at ss and 100 C but in
       15.2 ns at ss and -40 C, and stopped switching at 0.85 V when cold.
     - high
     - ss_n40C_1v60 is a sign-off corner, VDDL has a floor of 1.00 V, every
       shifter must still switch at 0.90 V, and pull-downs are sized at the
       worst corner.
     - logic at every corner. Lowest switching VDDL row of each shifter.
       Arcs.
     - logic, arcs, rows of lslh_1 and lsiso_1: yes. Rows of lslh_2 and
       lsdff_1: not yet.
   * - R3
     - VDDL above the floor was never characterised.
     - The pair falls in 1.48 ns at VDDL = 0.90 V and in 0.29 ns at
       VDDL = VPWR, so hold from floor-only Liberty is optimistic. VDDL of
       1.80 V lies above VPWR = 1.60 V at ss.
     - medium
     - Three corners with VDDL at 1.80 V (tt_025C_1v80_vddl1v80,
       ss_100C_1v60_vddl1v80 and ss_n40C_1v60_vddl1v80) give minimum delay
       and hold. The VDDL range is 1.00 V to 1.80 V, and a bench covers VDDL
       above VPWR.
     - logic and arcs at those corners. Hold row of lsdff_1. Bench with
       VDDL above VPWR.
     - logic, arcs, bench with VDDL above VPWR (lsiso_1): yes. Hold row: not
       yet.
   * - R4
     - A floating cut gate is no reliable fault.
     - With the pull-up gate on the complementary side cut and left
       floating, ngspice fell back to its transient operating point and X
       still followed A at tt and ss. Only 29 uA to 41 uA of static current
       showed the cut.
     - high
     - The cut gate of the pull-up that feeds the output inverter is tied to
       VPWR in schematic and layout alike. A quiescent-current row in nA also
       catches a floating cut.
     - [[fault]] on the logic item of lslh_1. Quiescent-current row of
       lslh_1.
     - yes
   * - R5
     - Before Liberty exists, VDDL is never applied.
     - With neither bias nor voltage_map, the logic check stops on VDDL. With
       bias alone, A swings to VPWR and the low swing is never tested.
     - medium
     - Every island cell sets bias VDDL = vddl and levels A = [0, vddl]
       (D on lsdff_1) from the first step, with vddl a parameter of each
       locked corner.
     - logic of lslh_1 with bias and levels set.
     - yes
   * - R6
     - SLEEP or VALID near the CLK rise can corrupt the byte.
     - An edge inside the latch window of icgiso_1 leaves the latch between
       the rails, GCLK gives a runt pulse, and the eight lsdff_1 can resolve
       differently.
     - medium
     - SLEEP and VALID are synchronous to CLK, and the Liberty of icgiso_1
       states setup and hold on GATE and SLEEP.
     - Arcs of those constraints. Crossing bench stepping SLEEP and VALID
       across the CLK rise, with Q[7:0] all old or all new.
     - Partly. icgiso_1 states setup and hold of GATE and SLEEP at six
       corners, and arcs passes them. The row icgiso_1_runt steps GATE and
       SLEEP across the CLK rise in 10 ps steps with a minimum-width CLK
       pulse: no edge left GCLK between the rails, but at ss_100C_1v60 and
       its vddl1v80 twin two edges inside the setup window gave full-height
       pulses of 70 ps and 30 ps against the 118 ps minimum width, and the
       row stands in the open list. The crossing bench waits for the
       crossing.
   * - R7
     - An AC bench at one bias point disagrees with charge over swing.
     - The CLK pin of dfxtp_1 reads 1.23, 4.1, 1.43 and 1.02 fF at 0, 0.80,
       0.90 and 1.80 V of bias, against 1.33 fF of charge over swing, because
       of a Miller peak in the input stage.
     - medium
     - The bench sweeps the bias from rail to rail in 20 mV steps and
       reports the mean, which gave 1.330 fF against 1.331 fF.
     - AC bench on dfxtp_1 as a fixture at two corners. Fault with the
       clock-pin capacitance halved in the Liberty.
     - not yet
   * - R8
     - C times V misses the charge of the clock driver itself.
     - dlclkp_1 driving 26 fF at tt draws 62.2 fC in a cycle against 46.8 fC
       of C times V. The gap shrinks with load, to 3 % at 200 fF.
     - medium
     - Loaded less unloaded charge is compared with C times V, and the
       driver's own charge is reported apart.
     - Bench on dlclkp_1 at 26 fF and 200 fF as fixtures.
     - Built for one load. compare/clock_charge.tcl reads loaded less
       unloaded charge against C times V and the driver's own charge
       apart; on the kit's shipped dlclkp_1 netlist at 26 fF and tt it gave
       62.11 fC (tests/icg_benches.test). On the netlist extracted from the
       kit's layout, dlclkp_1 draws 74.3 fC there (``tclsh
       compare/clock_charge.tcl sky130_fd_sc_hd__dlclkp_1 tt_025C_1v80 26``
       at commit 10dd43f), so the figure depends on
       which netlist stands for the kit. At 46.08 fF, icgiso_1's own charge
       is 16.6 fC against dlclkp_1's 26.5 fC (datasheet, section 5.5). At
       200 fF the extracted dlclkp_1 drew 381.6 fC against 360.0 fC of C
       times V (6 %), and its loaded less unloaded charge came out 1.4 %
       under C times V; why it falls short there was not traced (the same
       command with 200, at commit 0a6e739).
   * - R9
     - CI time and memory do not close on two cores.
     - Parallel work runs four times slower on 2 cores. With a 7 by 7 grid,
       lsdff_1 takes 19 min and icgiso_1 36 min a corner, and one .control
       block of 940 runs at a 1 ps step keeps about 20 GB of plots.
     - high
     - The budget is measured with ``taskset -c 0,1 make test``. Constraints
       use a 3 by 3 grid, bisections stop at 12 steps, plots are destroyed
       after their measures, and each [[fault]] names its cell's item.
     - Timed 2-core run with peak memory after steps 4 and 7.
     - not yet

3. Second review
================

A second review worked the five cases below from the plan and the
specification alone, without simulation. Each case that bears on a built part
was run at its shortest bench, and its outcome is entered here.

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 22 60 14

   * - ID
     - Case
     - Failing case
     - Outcome
   * - S1
     - lslh and lsdff cells can draw steady crowbar current in sleep.
     - At ss and -40 C with SLEEP at 1, VDDL floats down through the band
       where the pair no longer switches (near 0.85 V) while IRQ changes.
       The newly driven pull-down then fights a pull-up that stays on, for
       as long as VDDL floats there. The DCVS masters of lsdff_1 are exposed
       in the same way, because GCLK is low in sleep. No row covers either
       case.
     - Held for lslh_1. At ss_n40C_1v60 with VDDL held at 0.80 V the pair
       drew 5.8 uA from VPWR for 571 us after an edge of A before it
       flipped (stall rows of the sign-off run, printed as stretch rows).
       The cell has no SLEEP pin, so its input must stay still while VDDL
       sags; this is stated in the datasheet. The crossing's sleep row, over the whole
       crossing with VDDL swept and the island inputs toggling, stands in
       the open list until the crossing is built. Met for lsdff_1: with CLK
       held low and D toggling, its VPWR current was at most 1.35 nA at any
       corner with VDDL at 0.80 V, at 0 V and floating (row
       lsdff_1_sleep_iq, ``signoff sim`` at commit 97f5734), because the
       precharged master has no path from VPWR to VGND while CLK is low.
   * - S2
     - VPWR n-well pieces between two islands reach no tap.
     - Three lsdff_1 (8.28 um each) fit between two tap cells. Each island
       cuts the VPWR band, so the well piece between two islands reaches
       neither tap cell and its hvt pfet bodies float. A kit inverter placed
       between two lslh_1 is left the same way.
     - Fixed. axlift_lslh_1 has a VPWR well piece at each edge, each with
       its own tap, so a kit cell beside either edge joins a tapped well.
       The abutment check places kit cells between two island cells in
       every flip; the first layout, with no left well piece, failed it on
       nwell.4, and the present one passes. The routed block will repeat it
       in a real row.
   * - S3
     - Hold at slow silicon with VDDL at 1.80 V is in no Liberty file.
     - At ss with VPWR = 1.60 V and VDDL = 1.80 V, the D path of lsdff_1 is
       fastest against a slow clock path, which is the worst case for hold.
       Both ss files hold VDDL at 1.00 V, and the fourth file uses tt
       devices.
     - Corners added. ss_100C_1v60_vddl1v80 and ss_n40C_1v60_vddl1v80
       hold VDDL at 1.80 V against VPWR at 1.60 V, and the built cells pass
       logic, liberty and arcs there, lsdff_1 among them. The hold row of
       lsdff_1 runs at all six corners and is not met: after a long CLK low
       phase 8, 12 and 9 of 18 points miss at the three vddl1v80 corners,
       and 7 to 9 at the others (``signoff sim`` at commit 97f5734). The
       Liberty hold is bisected after a 4 ns low phase, and the master
       decides later after a longer one (datasheet, section 5.4). The row
       stands in the open list with these figures.
   * - S4
     - The crossing has no port timing.
     - VALID passes lsiso_1 before GATE of icgiso_1, so a VALID that meets
       the setup of icgiso_1 at the port is late and the byte is lost, while
       Q stays all old and the row passes. D is captured on GCLK, so an
       island register on CLK can change D before GCLK rises. The row never
       steps D.
     - Not built yet. A row of the configuration steps D, VALID and SLEEP
       each just outside its window at the crossing's ports and requires
       the one correct byte; it stands in the open list until the crossing
       is built.
   * - S5
     - A voltage_map of 0.90 V removes the VDDL = 1.80 V corner.
     - If every Liberty file states voltage_map VDDL 0.90, the vddl1v80 file
       is characterised and re-simulated at 0.90 V and its arcs pass. It
       then holds the slowest arcs from VDDL inputs instead of the fastest,
       and the minimum delay and hold taken from it are optimistic.
     - Fixed. The characteriser writes voltage_map VDDL from each corner's
       vddl in the locked limits, reads it back from the file it wrote, and
       stops when the two differ; a unit test with results made at 0.90 V
       must fail. The file of the fourth corner states 1.80 V.

4. Review of the revised plan
=============================

After the first three cells were built the plan was revised (six corners, a
sense-amplifier master for lsdff_1, no lslh cell in the crossing, a glitch-free
iso0_1, VDDL delivery in the routed block and power-aware models) and reviewed
again against the requirements and the revised plan alone. The four faults
below were shown, two of them in ngspice with stand-in circuits, and all four
were accepted.

.. list-table:: Review of the revised plan
   :header-rows: 1
   :widths: 4 14 24 7 24 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - T1
     - BUSY_O pulses low on wake through two clamps in series.
     - With BUSY = 1, lsiso_1 holds its X at 0 in sleep and iso1_1 holds
       BUSY_O at 1. When SLEEP falls, iso1_1 releases at once while its A is
       still the 0 of lsiso_1, which releases about 0.3 ns later. BUSY_O fell
       to -0.13 V for 228 ps at ss_n40C_1v60 with a 20 ps SLEEP ramp and
       1 fF. A release row that holds A at the clamp value never sees it.
     - high
     - A signal whose sleep value is 1 crosses through axlift_lsiso1_1, the
       lsiso_1 core with X = A | SLEEP, never through two clamps released by
       the same SLEEP. iso1_1 stays a library cell for same-voltage
       isolation.
     - Release row of each clamping cell with A at both values. Release row
       of the crossing with every island input at 0 and at 1.
     - Rows of iso0_1 and lsiso_1: yes. Rows of iso1_1, lsiso1_1 and the
       crossing: not yet.
   * - T2
     - Hold of a sense-amplifier master is worst at the low VDDL.
     - D drives the input pair's gates, so hold is the time the pair needs
       to decide, which grows as VDDL less the threshold shrinks. A
       stand-in master gave 40 ps and 30 ps at tt with VDDL at 1.80 V, but
       180 ps and 320 ps at ss and -40 C with VDDL at 1.00 V.
     - medium
     - The hold of lsdff_1 is stated and must be met at all six corners.
     - Hold row of lsdff_1 over the 3 by 3 grid at every corner. Arcs at
       every corner.
     - not yet
   * - T3
     - Six corners with two sequential cells break the hour on two cores.
     - At 4.3 min and 7.5 min a corner on one core for lsdff_1 and
       icgiso_1, six corners take 35 min on 2 cores, and the whole run
       comes to about 59 min before the crossing benches and the fault
       reruns.
     - high
     - Every grid point of a constraint is bisected in the same transient,
       with one copy of the cell for each point, so a constraint costs 12
       transients instead of 108. A sequential cell takes no more than
       2 min a corner on one core.
     - Stage times under ``taskset -c 0,1`` in each closing note. A timed
       2-core CI after lsdff_1.
     - Stage times: yes. 2-core CI after lsdff_1: not yet.
   * - T4
     - A power-aware flip-flop model that drives Q unknown with VDDL off
       contradicts the byte held in sleep.
     - The crossing loads 0xA5, SLEEP rises and VDDL goes off. The rule
       "unknown while a supply it depends on is off" makes Q unknown, while
       the VPWR slave holds 0xA5 because GCLK is low.
     - medium
     - A stored output becomes unknown only when it is written while its
       supply is off (lsdff_1: a CLK rise with VDDL off), and is held
       otherwise. A combinational output is unknown while an unclamped
       supply it depends on is off.
     - Power-aware simulation of each combinational cell in every supply
       state. Power-aware simulation of lsdff_1 and of the crossing through
       sleep and wake.
     - Combinational cells: yes. lsdff_1 and crossing: not yet.

5. Departures from the plan
===========================

5.1 Island cells tie their own wells
------------------------------------

A cell with an island ties its own VPWR n-well piece to VPWR and the substrate
to VGND inside the cell, so axlift_lslh_1 has no VPB or VNB pin. The plan gave
every cell VPB and VNB and left the ties to the kit's tap cells. An island cuts
the VPWR band, and a well piece between two islands would reach no tap cell
(case S2), so every VPWR well piece of an island cell reaches a tap of its own.

5.2 axlift_iso0_1 clamps behind an inverted SLEEP
-------------------------------------------------

The first layout of axlift_iso0_1 was two NOR2 gates that both took SLEEP.
When SLEEP fell with A at 0, the second gate saw SLEEP low before the first
gate's output had risen, and X rose to between 23 % and 33 % of VPWR. The cell
is now SB = INV(SLEEP), N = NAND2(A, SB) and X = INV(N). SLEEP reaches the
clamp only through SB, and on release SB rises into a gate whose other input is
A. With A at 0, MPA already holds N at VPWR and MNA is off, so nothing races
and X stays at VGND. While SLEEP is 1, MNB is off, so a floating A still draws
no current from VPWR.

The nmos network has four odd nodes, so its strip is broken once, between the
A and N gates, and the pmos strip runs unbroken. The inner nets run on li1 and
poly only, which leaves metal 1 free over A and SLEEP. The first layout had
metal 1 beside A, where no via landing fitted.

5.3 Device sizes of axlift_lslh_1
---------------------------------

The sizes were chosen from a schematic sweep at ss_n40C_1v60, the corner at
which the pair stops switching first as VDDL falls. Near that corner the
floor is set by the nfet threshold, and 1.3 um of pull-down switched as low as
2 um did, so each pull-down is two fingers of 0.65 um. The hvt pull-ups are
0.42/0.8 um, and the island pfet is 1.0 um wide. In the schematic sweep the
lowest switching VDDL was 0.85 V at ss_n40C_1v60, 0.80 V at tt_025C_1v80 and
0.77 V at ss_100C_1v60. Widening the island pfet from 0.42 um to 1.0 um cut
the falling delay at VDDL = 0.90 V and ss_n40C_1v60 from 15 ns to 7.5 ns. The
output pfet is 0.42 um wide, because each VPWR well piece holds one column of
pull-ups in the 12 sites of the area goal.

5.4 axlift_lsiso_1 clamps with headers
--------------------------------------

The pull-ups of axlift_lsiso_1 are fed through hvt headers that SLEEP turns
off, and X is NOR(N1, SLEEP). While SLEEP is 1 no pull-up can fight a
pull-down, whatever A and VDDL do, which is the crowbar path of case S1, and
the clamp needs no inverter of SLEEP. In the schematic sweep at ss_n40C_1v60
the headers left the lowest switching VDDL at 0.85 V with the 0.42/0.8 um
pull-ups of axlift_lslh_1, against 0.88 V with 0.42/0.35 um pull-ups, so the
long pull-ups were kept.

5.5 Device sizes of axlift_lsdff_1
----------------------------------

The master of axlift_lsdff_1 is a sense amplifier at VPWR. While CLK is low,
MPC1 and MPC2 hold its nodes S and R at VPWR and the tail MT is off, so no
path joins VPWR to VGND whatever D does (case S1). On the CLK rise, MT pulls
the common source T of the input pair low, and the side whose input is high
pulls its node down through MN1 or MN2 until the cross-coupled pair latches.
D drives MI1 and its complement DB, made at VDDL by the island inverter MPI
and MNI, drives MI2. MSH joins the pair's drains X and Y with its gate at
VPWR, so that a D that changes while CLK is high keeps the low node low. A
NAND2 SR latch at VPWR holds Q while the master precharges: S low sets Q and
R low clears it. The devices are listed below.

=========  =============  ==============  ===========================================
Device     Type           W/L um          Role
=========  =============  ==============  ===========================================
MPC1 MPC2  pfet_01v8_hvt  0.42/0.15       precharge of S and R while CLK is low
MP1 MP2    pfet_01v8_hvt  0.42/0.15       cross-coupled pull-ups of S and R
MN1 MN2    nfet_01v8      0.65/0.15       cross-coupled pull-downs, S to X and R to Y
MI1 MI2    nfet_01v8      1.50/0.15       input pair, gates D and DB
MT         nfet_01v8      0.65/0.15       tail, gate CLK
MSH        nfet_01v8      0.42/0.15       joins X and Y, gate VPWR
MPI        pfet_01v8      2 x 1.50/0.15   island inverter, in the island
MNI        nfet_01v8      0.65/0.15       island inverter
MA1 MA2    pfet_01v8_hvt  0.57/0.15       NAND2 of S and QB, output Q
MA3 MA4    nfet_01v8      0.65/0.15       NAND2 of S and QB, in series
MB1 MB2    pfet_01v8_hvt  0.57/0.15       NAND2 of R and Q, output QB
MB3 MB4    nfet_01v8      0.65/0.15       NAND2 of R and Q, in series
=========  =============  ==============  ===========================================

The input pair and the tail were swept on the schematic in ngspice with the
combined models, one thread and a time step of at most 5 ps. Each inner node
carried 1 fF and Q 5 fF, the edges took 50 ps, CLK had a period of 10 ns and D
changed at each CLK fall, 5 ns before the next rise, through the sequence
1 0 0 1 1 0. VDDL was held at 0.90 V, so the six corners reduce to their three
sets of devices, temperature and VPWR. Every size captured every bit at every
corner. The clock-to-Q delays, rising and falling, are given below in ps.

========  ========  ============  ============  ============
MI1 MI2   MT        tt, 25 C      ss, 100 C     ss, -40 C
W um      W um      1.80 V        1.60 V        1.60 V
========  ========  ============  ============  ============
1.0       0.42      596 / 599     775 / 798     1200 / 1311
1.0       0.65      533 / 542     675 / 707     1077 / 1209
1.0       1.00      487 / 502     610 / 647     999 / 1145
1.5       0.42      485 / 504     647 / 683     896 / 1070
1.5       0.65      421 / 449     548 / 592     778 / 978
1.5       1.00      375 / 409     483 / 533     704 / 921
2.0       0.42      441 / 469     597 / 639     782 / 1000
2.0       0.65      377 / 414     498 / 548     667 / 914
2.0       1.00      330 / 375     432 / 489     594 / 860
3.0       0.42      405 / 446     561 / 609     696 / 981
3.0       0.65      340 / 391     459 / 517     582 / 897
3.0       1.00      292 / 352     392 / 457     509 / 845
========  ========  ============  ============  ============

At VDDL = 0.80 V every size still captured at tt and at ss and 100 C, and no
size captured a 0 at ss and -40 C. There DB had not reached the threshold of
MI2 within the 5 ns of setup, so below 0.90 V the island inverter, not the
master, sets the floor whatever the pair and the tail. The extracted netlist
captured at 0.86 V and lost the 0 at 0.84 V at ss_n40C_1v60 with the same
setup.

A 1.5 um input pair was chosen. The 2.0 um pair of the first probe is 14 %
faster rising and 7 % faster falling at ss and -40 C, but it loads DB with
0.5 um more gate, which delays DB there by 9 % (2.34 ns against 2.15 ns to
90 % of VDDL), and D with as much. The 1.5 um devices stand in the p-substrate
columns beside the island below the poly that carries D, clear of the VPWR
rail. The tail is 0.65 um, one finger the height of the nmos row. A 1.0 um
tail is 10 % and 6 % faster at ss and -40 C but adds 0.35 um of gate to CLK,
whose load already exceeds the kit register's, and a 0.42 um tail is 15 %
slower rising.

The island pfet was swept alone at ss and -40 C, loaded by MNI, the gate of
MI2 and 1 fF. The times from the D fall to DB at 95 % of VDDL are given below
in ns for each width of the two fingers of MPI.

===========  =======  =======  =======  =======
VDDL         0.75 um  1.00 um  1.50 um  2.00 um
===========  =======  =======  =======  =======
1.00 V       0.80     0.67     0.59     0.53
0.90 V       3.27     2.96     2.88     2.76
===========  =======  =======  =======  =======

At 0.85 V DB took 7.0 ns to 7.9 ns for every width. The pfet's threshold at
ss and -40 C lies near 0.9 V, so width buys little, because the drain
junction grows with it. Two fingers of 1.50 um bring DB to 90 % of VDDL in
2.51 ns and to 95 % in 2.88 ns at 0.90 V, where the first probe's inverter
had reached 0.79 V within 2.7 ns, and fingers of 2.00 um would gain 4 % for a
wider island. MNI is 0.65 um, the height of the nmos row.

The NAND2 gates drive Q and QB themselves. Their hvt pull-ups are 0.57 um,
the height left inside the VPWR well above the S and R pads, and their
pull-downs 0.65 um, the height of the nmos row.

The minimum CLK low pulse width is 1.00 ns with 50 ps edges. Both master
nodes must be back near VPWR at the next rise, or the next evaluation starts
from a lower common level and slows or fails. On the extracted netlist with a
4 ns clock, the lower of S and R stood at 98 % of VPWR or more at every rise
at all six corners after a 1.00 ns low, and clock-to-Q was within 1 % of its
value after a 1.20 ns low. After 0.90 ns it stood at 94 % at
ss_n40C_1v60_vddl1v80, after 0.80 ns at 85 % with the falling delay 26 %
longer, and after 0.70 ns captures failed at three of the four ss corners.
The schematic
was restored within 0.70 ns, since the extraction adds 2.3 fF of wiring on S
and 2.1 fF on R, and the precharge also recharges X, Y and T through MN1 and
MN2. With MPC1 and MPC2 widened to 0.84 um in the extracted netlist, S took
0.43 ns instead of 0.83 ns to reach 95 % at ss_n40C_1v60_vddl1v80, but their
gates would add about 1 fF to CLK, so they stay at 0.42 um.

On the extracted netlist with 5 fF on Q and the sweep's timing, clock-to-Q is
410 ps rising and 462 ps falling at tt_025C_1v80, 570 ps and 659 ps at
ss_100C_1v60 and 673 ps and 759 ps at ss_n40C_1v60, and 1083 ps and 1321 ps at
ss and -40 C with VDDL = 0.90 V, where a run with a five times smaller time
step agreed within 0.02 %. The CLK pin draws 7.0 fC in the 200 ps around a
50 ps rise at tt, 3.9 fF of charge over swing, against 1.7 fF for the
schematic and 1.33 fF for the kit's sky130_fd_sc_hd__dfxtp_1 schematic in the
same deck. The extraction
puts 2.1 fF of wiring on CLK, because MPC1 and MPC2 sit in the VPWR well
pieces at the two cell edges and CLK runs the width of the cell to reach them
and MT. In this figure lsdff_1 loses to the kit. With CLK low, VDDL at 0.80 V,
at 0 V and floating behind 1 Gohm, and D toggling between 0 and 0.80 V, three
extracted copies drew 1.1 nA from VPWR together at ss and 100 C and 0.4 nA at
ss and -40 C.

The layout is 18 double-height sites, 45.04 um2. The precharge and
cross-coupled pfets stand in the lower half at the two edges, MN1, MT, MNI
and MN2 in the lower nmos row, and MI1 and MI2 in the p-substrate columns on
either side of the island, which holds MPI below its VDDL track. The NAND2
gates fill the upper half at the edges, and MSH stands above MI1 with its
gate pad on the VPWR rail. S and R rise to the slave in li through cuts in
the li rail.

The decks of these runs stand in tests/cases/probes: lsdff_sweep_tt.sp and
lsdff_sweep_ss.sp for the pair and the tail, lsdff_island_ss.sp for MPI,
lsdff_lowpulse_tt.sp and lsdff_lowpulse_ss.sp for the CLK low pulse, and
lsdff_extracted_tt.sp, lsdff_extracted_ss.sp, lsdff_clock_charge_tt.sp and
lsdff_sleep_ss.sp on the extracted netlist. The schematic runs use the
circuit of lsdff_probe.cir.

5.6 Device sizes of axlift_icgiso_1
-----------------------------------

axlift_icgiso_1 latches GATE & !SLEEP while CLK is low. MPB, MPG and MPT with
MNB, MNG and MNT form a clocked NAND2 of SB and GATE into M, which conducts
while CLK is low. MPE and MNE invert M into the enable E, and MPF, MPFC, MNF
and MNFC feed E back into M while CLK is high. MPN1, MPN2, MNN1 and MNN2 form
the NAND2 N of CLK and E, and MPO and MNO drive GCLK. SLEEP reaches E only
through SB and the latch. The devices are listed below.

=========  =============  ==========  ===========================================
Device     Type           W/L um      Role
=========  =============  ==========  ===========================================
MPK MNK    pfet_01v8_hvt  0.42/0.15   inverter of CLK into CLKB
           nfet_01v8      0.42/0.15
MPS MNS    pfet_01v8_hvt  0.42/0.15   inverter of SLEEP into SB
           nfet_01v8      0.42/0.15
MPB MPG    pfet_01v8_hvt  0.84/0.15   pull-ups of PT, gates SB and GATE
MPT        pfet_01v8_hvt  0.84/0.15   PT to M while CLK is low
MNB MNG    nfet_01v8      0.42/0.15   pull-downs of M in series, gates SB and GATE
MNT        nfet_01v8      0.42/0.15   NG to M while CLKB is high
MPE MNE    pfet_01v8_hvt  0.42/0.15   enable inverter, M into E
           nfet_01v8      0.42/0.15
MPF MPFC   pfet_01v8_hvt  0.42/0.15   feedback pull-up of M, gates E and CLKB
MNF MNFC   nfet_01v8      0.42/0.15   feedback pull-down of M, gates E and CLK
MPN1 MPN2  pfet_01v8_hvt  0.42/0.15   NAND2 of CLK and E, output N
MNN1 MNN2  nfet_01v8      0.42/0.15   NAND2 in series, MNN1 at VGND
MPO        pfet_01v8_hvt  1.00/0.15   output pull-up of GCLK
MNO        nfet_01v8      0.42/0.15   output pull-down of GCLK
=========  =============  ==========  ===========================================

The pull-ups of M and the output stage were swept on the schematic in ngspice
with the combined models, one thread and a time step of at most 5 ps. Each
inner node carried 1 fF and GCLK 46 fF, which stands for eight CLK pins of
axlift_lsdff_1 at 4.5 fF and 10 fF of wiring. The edges took 50 ps and CLK had
a period of 4 ns. GATE and SLEEP each moved 0.5 ns before a CLK rise or in the
middle of a high phase, so that three of the eight rises must give a full pulse
and five none, and SLEEP also rose in the middle of a pulse. The figures of the
chosen sizes are given below. Every corner gave the three full pulses, with
GCLK above 90 % of VPWR for the time in the table, and no other pulse rose
above 1.7 mV. The delays are taken at 50 % of VPWR at the rise after SLEEP
fell, and the rise time from 20 % to 80 %.

=============  ========  ========  ==========  =============  ===============
Corner         CLK to    CLK to    GCLK rise   GCLK above     pulses full /
               GCLK      GCLK      time, ps    90 %, ns       none
               rise, ps  fall, ps
=============  ========  ========  ==========  =============  ===============
tt, 25 C       421       392       489         1.33           3 / 5
ss, 100 C      658       636       667         1.06 to 1.11   3 / 5
ss, -40 C      801       587       885         0.78 to 0.83   3 / 5
=============  ========  ========  ==========  =============  ===============

With the three pull-ups of M at 0.42 um, a SLEEP rise 0.5 ns before a CLK
rise still let a full pulse through at ss and 100 C and at ss and -40 C,
because M, pulled up through two hvt pfets in series at 1.60 V, had not risen
when the clock pair closed. At 0.64 um every corner passed, and 0.84 um was
chosen for margin, so these are the widest devices of the cell after MPO. An
MPS of 0.64 um would shorten the rise after a late SLEEP fall at ss and -40 C
from 801 ps to 773 ps, but its wider strip is not in the 16 sites. MNO is
0.42 um, the height of the nmos strip, because a taller MNO brings its
diffusion within 0.19 um of the CLK pad of MNN1. With 0.65 um the fall would
take 310 ps instead of 392 ps at tt, against a rise of 421 ps, so the pulse
narrows less at each edge. The kit's sky130_fd_sc_hd__dlclkp_1 has a 1.00 um
and 0.65 um output pair.

The layout is 16 single-height sites, 20.02 um2 against the specification's
20.1 um2. The clock pair of the latch stands on either side of M, CLK over
CLKB at MPT and MNT and CLKB over CLK at MPFC and MNFC. CLK passes from MPT to
MNFC in poly under the M strap, and CLKB reaches MNT and MPFC on metal 1 from
a track over the pmos strip. CLK runs on a track over the nmos strip. Every
other net stays on li and poly, which leaves metal 1 free over the four pins.
``signoff extract`` puts 10.5 fF of wiring in the cell.

The decks stand in tests/cases/probes: icgiso_sweep_tt.sp and
icgiso_sweep_ss.sp run the circuit of icgiso_probe.cir over the pull-up width,
MNO and MPS, and the figures above come from them at commit 6e707c4. The tt
row at the chosen sizes agreed within 0.1 % with a run at a 1 ps step.

6. Findings on the built library
================================

Faults found in the built cells and their datasheet after their own checks
had passed are listed below, each with what now covers it.

.. list-table:: Findings on the built library
   :header-rows: 1
   :widths: 4 14 24 7 24 17 10

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Exists
   * - F1
     - GCLK transitions of icgiso_1 read long.
     - A 1.5 ns CLK into 0.5 fF at ss_n40C_1v60 gave 55.0 ps against
       58.08 ps stated.
     - low
     - Table runs take trtol 0.15, not 3.
     - Row icgiso_1_transition.
     - yes
   * - F2
     - The lowest-VDDL rows name no driver.
     - A kit inv_2 at VDDL driving A or D gives 0.94 V to 0.95 V at
       ss_n40C_1v60.
     - low
     - The datasheet names the ideal 0.1 ns source.
     - Datasheet, sections 5.1 and 5.4.
     - yes
