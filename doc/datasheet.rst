========================================
axlift level-shifter and isolation cells
========================================

1. Design
=========

axlift is a SKY130 standard-cell library that carries signals out of a
switchable low-voltage island. Each signal is lifted from the island supply
VDDL to VPWR and clamped while the island sleeps. The cells abut the cells of
sky130_fd_sc_hd in its rows and use the kit's tap cells. Devices are
nfet_01v8 and pfet_01v8, with pfet_01v8_hvt on every pull-up that VPWR feeds.

1.1 Supplies
------------

The library uses the three supplies below.

=====  ====================================  ====================
Net    Role                                  Range
=====  ====================================  ====================
VPWR   always-on supply                      1.80 V, 1.60 V at ss
VDDL   island supply, switched off in sleep  1.00 V to 1.80 V
VGND   ground                                0 V
=====  ====================================  ====================

VDDL may lie up to 0.20 V above VPWR. The island is put to sleep in a fixed
order. SLEEP is asserted while VDDL is still good, and VDDL is then switched
off and may float or fall to 0 V. On wake, VDDL is restored and settles before
SLEEP is released. While SLEEP is 1, every isolated output is defined whatever
VDDL does.

1.2 Corners
-----------

The cells are signed off at the six corners below. The first three hold VDDL
at its floor of 1.00 V and give setup and the lowest switching VDDL. The last
three hold VDDL at 1.80 V, where inputs from the island are fastest, and give
minimum delay and hold.

=====================  ======  ===========  ======  ======
Corner                 Models  Temperature  VPWR    VDDL
=====================  ======  ===========  ======  ======
tt_025C_1v80           tt      25 C         1.80 V  1.00 V
ss_100C_1v60           ss      100 C        1.60 V  1.00 V
ss_n40C_1v60           ss      -40 C        1.60 V  1.00 V
tt_025C_1v80_vddl1v80  tt      25 C         1.80 V  1.80 V
ss_100C_1v60_vddl1v80  ss      100 C        1.60 V  1.80 V
ss_n40C_1v60_vddl1v80  ss      -40 C        1.60 V  1.80 V
=====================  ======  ===========  ======  ======

A DCVS pair is a ratioed circuit and is weakest at ss and -40 C, not at the
usual slow corner of ss and 100 C. Every level-shifting cell must still switch
with VDDL at 0.90 V at each of the first three corners. At the two ss corners
with VDDL at 1.80 V, VDDL lies 0.20 V above VPWR, and a clock path at VPWR
meets data from the island at full gate drive, which is the worst case for
hold.

2. Cell template
================

The template copies the row geometry of sky130_fd_sc_hd, so that axlift cells
abut kit cells in the same rows. Its values are listed below, with y measured
from the lower cell edge.

==================  =========================================================
Item                Value
==================  =========================================================
site, no island     unithd, 0.46 um x 2.72 um
site, island        unithddbl, 0.46 um x 5.44 um
cell width          a multiple of 0.46 um
rails               met1, 0.48 um wide, centred on the cell edges
single height       VGND at y = 0, VPWR at y = 2.72 um
double height       VGND at y = 0 and y = 5.44 um, VPWR at y = 2.72 um
VPWR n-well         y = 1.305 um to 2.910 um single, 1.305 um to 4.135 um
                    double, 0.19 um past the left and right edges
VDDL                own vertical met2 track over the island n-well
signal pins         li1
marker              areaid.standardc (81/4) over the cell boundary
==================  =========================================================

VDDL never shares a rail. It feeds a separate n-well, the island, which is a
vertical stripe across the VPWR band of a double-height cell. No island fits a
single-height cell under the n-well spacing rule, so every cell with an island
is double height. The island keeps the n-well spacing from every VPWR n-well,
including the well of a kit neighbour that reaches 0.19 um into the cell.

Every cell has VPWR and VGND, and a cell with an island also has VDDL. An
island cuts the VPWR n-well band, so a cell with an island ties each of its own
VPWR well pieces to VPWR and the substrate to VGND inside the cell, and has no
VPB or VNB pin. The other cells have VPB and VNB, as the kit's cells do, and
are tied by the kit's sky130_fd_sc_hd__tapvpwrvgnd_1.

3. Well rules
=============

The rules below fix where an island may sit in a cell. They are read from the
kit's KLayout decks and never retyped. The manufacturing deck
sky130A_mr.drc holds only the n-well width and spacing, so the diff/tap rules
against the n-well are read from the kit's full deck sky130A.lydrc, which
names them difftap.N. Sign-off runs sky130A_mr.drc and Magic's full rules, so
the diff/tap rules are enforced there by Magic.

.. include:: well_rules.rst

Two more rules of Magic's set apply to the island and are stated in neither
KLayout deck. Every n-well must contain an n+ tap that is connected to metal
(nwell.4), and every p+ diffusion must lie within the latch-up distance of an
n+ tap (LU.3). Each island therefore carries its own tap.

4. Cells
========

The library holds the nine cells below. Port names follow the kit. Five
cells are built so far, and the others are planned.

===============  ======  ===============================  ======  =================  =======
Cell             Height  Function                         VDDL    VPWR inputs        Status
                                                          inputs
===============  ======  ===============================  ======  =================  =======
axlift_lslh_1    double  X = A                            A                          built
axlift_iso0_1    single  X = A & !SLEEP                           A, SLEEP           built
axlift_lslh_2    double  X = A, twice the output drive    A                          planned
axlift_lsiso_1   double  X = A & !SLEEP                   A       SLEEP              built
axlift_iso1_1    single  X = A | SLEEP                            A, SLEEP           planned
axlift_lsiso1_1  double  X = A | SLEEP                    A       SLEEP              planned
axlift_lsdff_1   double  Q takes D at the CLK rise        D       CLK                built
axlift_icgiso_1  single  GCLK = CLK & E, E latched from           CLK, GATE, SLEEP   built
                         GATE & !SLEEP while CLK is low
axlift_tapl_1    double  dual-well tap                                               planned
===============  ======  ===============================  ======  =================  =======

The output of an lslh cell is undefined while the island sleeps, because the
DCVS pair then holds its state only by charge. An lslh cell must therefore be
followed by an isolation cell. axlift_iso0_1 inverts SLEEP, gates A with the
inverted SLEEP in a NAND2 and drives X from an inverter. While SLEEP is 1 the
series nfet of the NAND2 is off, so a floating A draws no crowbar current from
VPWR. When SLEEP falls, the inverted SLEEP rises into a gate whose other input
is A, so X stays at VGND while A is 0.

A signal from the island whose sleep value is 1 crosses through
axlift_lsiso1_1, which shifts and clamps to 1 in one cell. Two clamps in series
(axlift_lsiso_1 followed by axlift_iso1_1) are both released by the same SLEEP
edge, and the second then passes the first's clamp value for a moment.

axlift_icgiso_1 latches GATE & !SLEEP into its enable E while CLK is low and
drives GCLK from a NAND2 of CLK and E and an inverter. SLEEP enters only
through the latch, so a SLEEP edge while CLK is high never cuts a GCLK pulse
short, and GCLK stays low from the first low phase of CLK after SLEEP rises.

4.1 Layouts
-----------

The layouts of the built cells are shown below, drawn by KLayout from each
cell's GDS with the kit's layer colours.

.. figure:: axlift_lslh_1.png
   :alt: layout of axlift_lslh_1
   :width: 60%

   axlift_lslh_1, double height

.. figure:: axlift_iso0_1.png
   :alt: layout of axlift_iso0_1
   :width: 30%

   axlift_iso0_1, single height

.. figure:: axlift_lsiso_1.png
   :alt: layout of axlift_lsiso_1
   :width: 65%

   axlift_lsiso_1, double height

.. figure:: axlift_lsdff_1.png
   :alt: layout of axlift_lsdff_1
   :width: 85%

   axlift_lsdff_1, double height

.. figure:: axlift_icgiso_1.png
   :alt: layout of axlift_icgiso_1
   :width: 75%

   axlift_icgiso_1, single height

4.2 Routed block
----------------

Every built row cell is placed and routed by OpenROAD among kit cells in a
small block, which the sign-off's routed check takes through DRC and LVS. The
block has nine lanes, listed in flow/route/lanes.txt. Six take an island input
through one or two row cells into a sky130_fd_sc_hd__dfxtp_1 and out through a
sky130_fd_sc_hd__buf_2, the seventh passes it through two axlift_lsdff_1 in
turn, and two more each hold one axlift_icgiso_1 whose GATE takes an input
port. As in the crossing, the GCLK of the first clocks both axlift_lsdff_1 and
their end register, and that of the second the end register of a lane of
axlift_lsiso_1. A further register drives every SLEEP pin through a buffer.
Its figures, from ``make block`` at commit 10dd43f, are listed below.

==================  ============================================================
Item                Value
==================  ============================================================
die                 50.60 um x 32.64 um
core                39.56 um x 21.76 um, eight unithd and four unithddbl rows
row cells           3 axlift_lslh_1, 3 axlift_iso0_1, 3 axlift_lsiso_1,
                    2 axlift_lsdff_1, 2 axlift_icgiso_1
kit cells           8 dfxtp_1, 8 buf_2, 15 clkbuf_4 of the clock trees,
                    10 tapvpwrvgnd_1, 52 fillers
utilisation         77 % of the core (666 um2), fillers excluded
island cells        on three double rows, 2 stacked pairs, 2 flipped,
                    7 beside a kit cell
routing             met1 to met4, no violation after detailed routing
==================  ============================================================

VDDL is the secondary supply of the core's voltage domain. Met3 straps
0.60 um wide run between the rails, one along the middle of each unithd row,
and met4 stripes join them to a VDDL pin on met4 at the block edge, beside
the VPWR and VGND stripes. The grid generator does not connect the cells'
VDDL pins, so the flow drops an M2M3_PR via wherever a strap crosses a cell's
VDDL track, two in each island cell. The via's met2 is 0.28 um wide on the
0.26 um track. Nor does the grid generator see the cells' met2, so each VDDL
track is covered by a met2 obstruction 0.15 um wider on every side while the
grid is built, which keeps the rail via stacks of VPWR and VGND off the track.
``check_power_grid`` finds every VPWR, VGND and VDDL shape connected.

The block is timed with a clock period of 10 ns, island inputs arriving 2 ns
after the clock edge and parasitics extracted by OpenRCX with the kit's
calibre rules. The plan sets no frequency for the always-on clock, and 10 ns
leaves the slowest arc of the block, the A to X fall of axlift_lsiso_1 at
ss_n40C_1v60 with VDDL at 1.00 V, room to spare. The slacks are listed below.

=============  ==========  =============  ============  ====================================
Corner         RC rules    Setup slack    Hold slack    Worst path through a row cell
=============  ==========  =============  ============  ====================================
tt_025C_1v80   nom         6.90 ns        0.21 ns       d_clamp0, lsiso_1 A to X, register D
ss_n40C_1v60   max         4.59 ns        0.30 ns       d_clamp0, lsiso_1 A to X, register D
=============  ==========  =============  ============  ====================================

In the block as it stood before the clock gates joined it (commit 2317604),
on that path at ss_n40C_1v60, OpenSTA gave the lsiso_1 arc 4.124 ns, and the
Liberty table, interpolated linearly in slew and load at the path's 0.10 ns
input slew and 3.4 fF load, gave 4.124 ns (tests/route.test, timing-lib).

OpenSTA reads the clock-gating form of icgiso_1: it reports each GATE pin as
a clock gating-check end point, with the Liberty's setup and hold against the
gate's CLK, and times the GCLK net as the clock of the flops behind it (0.67 ns
of propagated clock at the CLK pin of the first lsdff_1 at tt, read with
report_checks on the routed block at commit 10dd43f). The clock tree
builder buffered the GCLK net with three sinks and left the one with a single
sink as it was.

5. Measured figures
===================

The figures below come from the sign-off run of ``make test`` at commit
5804805, on the netlists that ``signoff extract`` writes from the layouts.
Each area is the cell's boundary. Every transient that decides a row is bounded
in its time step, and a unit test repeats one point of it at a five times
smaller step. Quiescent and sleep currents are taken with gmin at 1e-15 S, as
the Liberty leakage is.

5.1 axlift_lslh_1
-----------------

The cell is 12 double-height sites wide. Its ports are listed below.

=====  =========  ======  ===========================================
Port   Direction  Domain  Meaning
=====  =========  ======  ===========================================
A      input      VDDL    data, driven between VGND and VDDL
VDDL   inout      VDDL    island supply, met2 track over the island
VGND   inout              ground, both lower and upper rails
VPWR   inout              always-on supply, middle rail
X      output     VPWR    A lifted to VPWR
=====  =========  ======  ===========================================

The devices are listed below. MN1 and MN2 are drawn as two fingers each.

======  =============  ==============  =================================
Device  Type           W/L um          Role
======  =============  ==============  =================================
MPI     pfet_01v8      1.00/0.15       island inverter, in the island
MNI     nfet_01v8      0.65/0.15       island inverter
MN1     nfet_01v8      2 x 0.65/0.15   pull-down of N1, gate A
MN2     nfet_01v8      2 x 0.65/0.15   pull-down of N2, gate AB
MP1     pfet_01v8_hvt  0.42/0.80       pull-up of N1, gate N2
MP2     pfet_01v8_hvt  0.42/0.80       pull-up of N2, gate N1
MNO     nfet_01v8      0.65/0.15       output inverter
MPO     pfet_01v8_hvt  0.42/0.15       output inverter
======  =============  ==============  =================================

Its figures at each corner are given below. The lowest switching VDDL is the
lowest VDDL, searched down in 10 mV steps with a time step of at most 50 ps,
at which X reaches within 10 % of each rail within 40 ns of each edge of A,
driven by an ideal source with 0.1 ns edges, with 5 fF on X. It is searched at
the three corners with VDDL at its floor, since the other three repeat their
devices and temperatures. The quiescent current is the largest of the four
supply and input-state figures.

=====================  ===========  ===================  =================
Corner                 Area um2     Lowest switching     Quiescent current
                                    VDDL, V              max, nA
=====================  ===========  ===================  =================
tt_025C_1v80           30.03        0.81                 0.037
ss_100C_1v60           30.03        0.77                 0.71
ss_n40C_1v60           30.03        0.86                 0.00075
tt_025C_1v80_vddl1v80  30.03                             0.28
ss_100C_1v60_vddl1v80  30.03                             2.3
ss_n40C_1v60_vddl1v80  30.03                             0.00091
=====================  ===========  ===================  =================

The specification bounds the lowest switching VDDL at 0.90 V, the quiescent
current at 100 nA and the area at 30.1 um2. Near the floor the time to switch
rises steeply. At tt, X fell 11 ns after A at 0.81 V and 51 ns after it at
0.80 V, in the step-convergence tests of tests/convergence.test. The earlier
bench, with a time step of 1 ns, read 38 ns at 0.80 V and put the floor there.

Note that the pair stalls in contention when A changes while VDDL has sagged
below the lowest switching VDDL. With VDDL held at 0.80 V, the stall rows of
the same run measured 5.8 uA from VPWR for 571 us after an edge of A at
ss_n40C_1v60, and the current fell below 100 nA within 0.16 us at the other
corners. The cell has no SLEEP pin, so its input must stay still while VDDL is
below 0.90 V, or the path must use axlift_lsiso_1. These rows are printed and
gate nothing.

5.2 axlift_iso0_1
-----------------

The cell is 6 single-height sites wide, 7.51 um2 against the specification's
7.6 um2. Its ports follow the kit: A, SLEEP, VGND, VNB, VPB, VPWR and X.
SLEEP is inverted to SB, N is NAND2(A, SB) and X is the inverse of N. The
inner nets run on li1 and poly only, so metal 1 is free over the A and SLEEP
pins. The devices are listed below.

======  =============  ==========  =================================
Device  Type           W/L um      Role
======  =============  ==========  =================================
MNS     nfet_01v8      0.42/0.15   SLEEP inverter
MPS     pfet_01v8_hvt  0.42/0.15   SLEEP inverter
MNA     nfet_01v8      0.42/0.15   NAND2, gate A, next to N
MNB     nfet_01v8      0.42/0.15   NAND2, gate SB, next to VGND
MPA     pfet_01v8_hvt  0.42/0.15   NAND2, gate A
MPB     pfet_01v8_hvt  0.42/0.15   NAND2, gate SB
MNO     nfet_01v8      0.65/0.15   output inverter
MPO     pfet_01v8_hvt  1.00/0.15   output inverter
======  =============  ==========  =================================

The release rows drop SLEEP from 1 to 0 with slews of 0.01 ns and 1.5 ns and
loads of 0.5 fF and 161 fF, the ends of the kit's index, and take the largest
excursion of X past its clamp value (A at 0) or past its clamp and final
values (A at 1). Their figures at each corner, as a share of VPWR, are given
below.

=====================  ===========  ===========
Corner                 A at 0, %    A at 1, %
=====================  ===========  ===========
tt_025C_1v80           0.11         4.9
ss_100C_1v60           0.11         5.2
ss_n40C_1v60           0.079        10.7
tt_025C_1v80_vddl1v80  0.11         4.9
ss_100C_1v60_vddl1v80  0.11         5.2
ss_n40C_1v60_vddl1v80  0.079        10.7
=====================  ===========  ===========

The specification bounds both at 10 %. With A at 0, X holds at VGND. With A at
1, X first dips below VGND by up to 0.17 V at ss_n40C_1v60, as N falls and
couples through the gate-drain capacitance of the output inverter into the
0.5 fF load, and then rises to VPWR. This row is not met and stands in the
open list. The kit's and2_1, buf_1 and a pair of inv_1, from their schematic
netlists, dip by 16 % to 23 % of VPWR on the same edge and load. The first layout of the cell, two NOR2 gates, glitched X to between
23 % and 33 % of VPWR with A at 0.

5.3 axlift_lsiso_1
------------------

The cell is 13 double-height sites wide, 32.53 um2 against the
specification's 32.6 um2. It is the shifter of axlift_lslh_1 with a clamp to
0. Its pull-ups are fed through hvt headers that SLEEP turns off, and X is
NOR(N1, SLEEP), so while SLEEP is 1 no pull-up can fight a pull-down and X is
held at VGND whatever A and VDDL do. Its ports are listed below.

=====  =========  ======  ===========================================
Port   Direction  Domain  Meaning
=====  =========  ======  ===========================================
A      input      VDDL    data, driven between VGND and VDDL
SLEEP  input      VPWR    clamp enable, X = 0 while it is 1
VDDL   inout      VDDL    island supply, met2 track over the island
VGND   inout              ground, both lower and upper rails
VPWR   inout              always-on supply, middle rail
X      output     VPWR    A & !SLEEP
=====  =========  ======  ===========================================

The devices are listed below.

======  =============  ==============  =================================
Device  Type           W/L um          Role
======  =============  ==============  =================================
MPI     pfet_01v8      1.00/0.15       island inverter, in the island
MNI     nfet_01v8      0.65/0.15       island inverter
MN1     nfet_01v8      2 x 0.65/0.15   pull-down of N1, gate A
MN2     nfet_01v8      2 x 0.65/0.15   pull-down of N2, gate AB
MH1     pfet_01v8_hvt  0.42/0.15       header of MP1, gate SLEEP
MP1     pfet_01v8_hvt  0.42/0.80       pull-up of N1, gate N2
MH2     pfet_01v8_hvt  0.42/0.15       header of MP2 and MPO, gate SLEEP
MP2     pfet_01v8_hvt  0.42/0.80       pull-up of N2, gate N1
MPO     pfet_01v8_hvt  0.42/0.15       output NOR, gate N1
MNO     nfet_01v8      0.65/0.15       output NOR, gate N1
MNS     nfet_01v8      0.65/0.15       output NOR, gate SLEEP
======  =============  ==============  =================================

Its figures at each corner are given below. The sleep rows hold SLEEP at 1
with VDDL at 0 V and with VDDL cut off while A moves, and report the larger.
The last column drives A from a VDDL of VPWR + 0.20 V.

=====================  ==========  ==========  ===========  ============  ==========
Corner                 Lowest      Quiescent   X in sleep,  VPWR current  Swing with
                       switching   current     % of VPWR    in sleep,     VDDL above
                       VDDL, V     max, nA                  nA            VPWR, %
=====================  ==========  ==========  ===========  ============  ==========
tt_025C_1v80           0.79        0.75        0.050        0.084         100
ss_100C_1v60           0.76        0.87        0.080        0.052         100
ss_n40C_1v60           0.86        0.64        0.073        0.10          100
tt_025C_1v80_vddl1v80              0.75        0.083        0.092         100
ss_100C_1v60_vddl1v80              2.4         0.12         0.15          100
ss_n40C_1v60_vddl1v80              0.65        0.12         0.063         100
=====================  ==========  ==========  ===========  ============  ==========

The specification bounds X in sleep at 10 % of VPWR, the VPWR current in
sleep at 100 nA and the swing with VDDL above VPWR at no less than 90 %.
Note that N1 or N2 floats while SLEEP is 1, so the pair is restored on wake,
which draws the charge of the floating node from VPWR.

The release rows of lsiso_1 run as those of iso0_1. Each is run after a sleep
of 1 us with VDDL at 0 V and with VDDL cut off, restored and settled before
SLEEP falls, and after a sleep that starts in the operating point, which is
the state that an unbounded sleep leaves. Their figures, as a share of VPWR,
are given below.

=====================  ===========  ===========
Corner                 A at 0, %    A at 1, %
=====================  ===========  ===========
tt_025C_1v80           6.2          14.1
ss_100C_1v60           13.1         15.2
ss_n40C_1v60           7.8          14.6
tt_025C_1v80_vddl1v80  6.1          14.0
ss_100C_1v60_vddl1v80  13.1         15.1
ss_n40C_1v60_vddl1v80  7.8          14.5
=====================  ===========  ===========

Neither row is met, and both stand in the open list. X = NOR(N1, SLEEP), so
the falling SLEEP couples through the gate-drain capacitance of MNS into X.
With A at 1, N1 is at VGND and MNO is off, and X dips to -0.25 V about 20 ps
after a 0.01 ns fall of SLEEP with 0.5 fF on X. With A at 0, MNO holds X, but
after a long sleep N1 has leaked to about 0.67 V at ss_100C_1v60, and X dips
to -0.21 V. After a sleep of 1 us the dip is 5.1 % at most. With 161 fF on X
every case stays within 0.3 %.

5.4 axlift_lsdff_1
------------------

The cell is 18 double-height sites wide, 45.04 um2 against a goal of
45.1 um2. Its circuit and devices are described in the design review,
section "Device sizes of axlift_lsdff_1". Its ports are listed below.

=====  =========  ======  ===========================================
Port   Direction  Domain  Meaning
=====  =========  ======  ===========================================
CLK    input      VPWR    clock; Q takes D at its rise
D      input      VDDL    data, driven between VGND and VDDL
VDDL   inout      VDDL    island supply of the inverter that makes DB
VGND   inout              ground, both lower and upper rails
VPWR   inout              always-on supply, middle rail
Q      output     VPWR    the captured level of D
=====  =========  ======  ===========================================

The rows of the specification are given below for each corner, from
``signoff sim signoff/axlift.toml BENCH`` on the extracted netlist, at commit
97f5734, except for the capacitance error, which comes from the clock_cap
run at commit 9645611 with lsdff_1 swept alone (section 6.6). The lowest
capturing VDDL is the lowest VDDL, in 10 mV steps with a time step of at most
50 ps, at which Q captures both levels of D, driven by an ideal source with
0.1 ns edges, at a CLK rise 40 ns after each edge of D. It is searched at the
three corners with VDDL at its floor. The current is the largest VPWR current
with CLK held low and D toggling, with VDDL at 0.80 V, at 0 V and floating.
The hold misses count the points of the 3 x 3 grid and both edges of D at
which D, moved at the Liberty hold time, was captured.

=====================  ==========  ===========  ==========  ===========
Corner                 Lowest      VPWR         Hold        CLK
                       capturing   current,     misses of   capacitance
                       VDDL, V     CLK low, nA  18          error, %
=====================  ==========  ===========  ==========  ===========
tt_025C_1v80           0.58        0.035        7           7.3
ss_100C_1v60           0.56        0.48         8           4.5
ss_n40C_1v60           0.76        0.95         9           3.0
tt_025C_1v80_vddl1v80              0.84         8           3.7
ss_100C_1v60_vddl1v80              1.35         12          6.9
ss_n40C_1v60_vddl1v80              0.94         9           3.2
=====================  ==========  ===========  ==========  ===========

The specification bounds the lowest capturing VDDL at 0.90 V, the current at
100 nA, the hold misses at 0 and the capacitance error at 10 %. All but the
hold row are met. The master's offset is checked by the row
lsdff_1_capture_mismatch, 30 mismatch samples at tt_025C_1v80 with VDDL at
0.90 V, each of which must capture both levels of D.

**Hold after a long low phase.** The hold row is not met, and stands in the
open list. While CLK is low the tail MT is off, and the common source T of the
input pair and the pair's drains X and Y charge up through the input device
whose gate is high. On the CLK rise MT must first discharge them, so the
master decides later, and a D that moves soon after the rise still steers
it. The characteriser bisects hold after a low phase of 4 ns, and the bench
starts from the operating point with CLK low, the state that an unbounded low
phase leaves, such as the first edge after a clock gate wakes. Moving D
later than the Liberty hold time by 50 ps left 5 to 6 misses, by 100 ps one,
and by 200 ps none, at tt_025C_1v80, ss_n40C_1v60 and ss_100C_1v60_vddl1v80
(the decks of the sim run above with every D edge moved, run in ngspice). Until the master's inner nodes are set
on each CLK fall, a design that stops CLK for longer than 4 ns must allow
200 ps more hold on D than the Liberty states.

The hold for a falling D is long at every history: 659 ps at tt and 892 ps at
ss_n40C_1v60 at the middle of the grid. A falling D turns MI1 off before its
complement DB, made at VDDL by the island inverter, turns MI2 on, so the master
must have decided before D falls.

**Against the kit.** The table below sets lsdff_1 beside the kit's
sky130_fd_sc_hd__dfxtp_1, extracted from its GDS by ``signoff extract``, on
the same benches: the characteriser (``tclsh char/char.tcl CELL CORNER``) for
timing and capacitance, and compare/flop_energy.tcl for the energy of one
10 ns clock cycle with D still and with D toggling each cycle. CLK to Q is
read at a CLK slew of 0.122 ns and 8.98 fF on Q, setup and hold at CLK and D
slews of 0.5 ns, rising and falling D. dfxtp_1 takes D at VPWR and shifts no
level, and lsdff_1's energy adds the island's draw from VDDL.

======================  ==============  ==============  ==============  ==============
Figure                  lsdff_1, tt     dfxtp_1, tt     lsdff_1,        dfxtp_1,
                                                        ss_n40C_1v60    ss_n40C_1v60
======================  ==============  ==============  ==============  ==============
Area, um2               45.04           20.02           45.04           20.02
CLK capacitance, fF     4.51            2.04            4.32            1.91
D capacitance, fF       6.34            1.83            5.81            1.73
CLK to Q, ps, Q r / f   498 / 525       380 / 367       835 / 862       669 / 658
Setup, ps, D r / f      162 / 210       78 / 216        132 / 581       168 / 335
Hold, ps, D r / f       -132 / 659      -60 / -156      -114 / 892      -114 / -180
Min CLK high, ps        404             299             719             539
Min CLK low, ps         854             509             1273            868
Energy, D still, fJ     37.4            42.1            28.1            33.0
Energy, D toggling, fJ  63.5 + 2.6      88.0            48.4 + 2.5      68.7
======================  ==============  ==============  ==============  ==============

lsdff_1 loses to dfxtp_1 in area (2.2 times), CLK capacitance (2.2 times), D
capacitance, CLK to Q (by 120 ps to 190 ps), hold for a falling D and the
minimum pulse widths. It wins on energy, by 11 % to 15 % with D still and by
25 % to 26 % with D toggling, and it takes D from the island at VDDL without a
shifter in front, which dfxtp_1 would need.

5.5 axlift_icgiso_1
-------------------

The cell is 16 single-height sites wide, 20.02 um2 against a goal of
20.1 um2. Its circuit and devices are described in the design review,
section "Device sizes of axlift_icgiso_1". Its ports are CLK, GATE, SLEEP,
VGND, VNB, VPB, VPWR and GCLK, all at VPWR, in the kit's names.

**Runt pulses.** The row icgiso_1_runt steps each edge of GATE and of SLEEP
across the CLK rise in 10 ps steps, over twice the setup and hold window that
the corner's Liberty states at each of its 3 x 3 grid points, with CLK high
for the Liberty's minimum width, its ramp and 0.5 ns. An edge passes where
GCLK stays above 90 % of VPWR for at least the minimum CLK high width, or
below 10 % of VPWR throughout (benches/icg_runt.tcl). From ``signoff sim
signoff/axlift.toml icgiso_1_runt`` at commit c232f4f with the Liberty of
commit 10dd43f, 666 edges a corner:

=====================  =====
Corner                 Runts
=====================  =====
tt_025C_1v80           0
ss_100C_1v60           2
ss_n40C_1v60           0
tt_025C_1v80_vddl1v80  0
ss_100C_1v60_vddl1v80  2
ss_n40C_1v60_vddl1v80  0
=====================  =====

The row is not met, and stands in the open list. At ss_100C_1v60 a GATE rise
of 1.5 ns slew whose middle lies 647 ps before a 0.01 ns CLK rise left GCLK
above 90 % for 70 ps, and a SLEEP fall of 0.5 ns slew 628 ps before it for
30 ps, against a minimum CLK high width of 118 ps. Both edges lie inside the
setup window, where the latch has not settled when CLK rises, so GCLK rises
late and its pulse is cut short by the fall of a minimum-width CLK pulse. The
pulses reach full height; no edge left GCLK between 10 % and 90 % of VPWR.

**GCLK transitions.** The row icgiso_1_transition drives CLK with straight
ramps of 0.65 ns and 1.5 ns slew into 0.5 fF and 1.3 fF on GCLK, with GATE at
VPWR and SLEEP at 0, and re-simulates the rise and fall transitions of GCLK at
a largest step of 1 ps (benches/icg_transition.tcl). Each must lie within 5 %
or 2 ps of the Liberty, whichever is wider. The corners named _vddl1v80 carry
the same tables and are not run. A step of 0.2 ps moves the rise at
ss_n40C_1v60, 1.5 ns into 0.5 fF, by 0.03 ps, and an RC stand-in gives
R C ln 4 within 0.5 % (tests/icg_transition.test). The largest gaps from
``signoff sim signoff/axlift.toml icgiso_1_transition`` at commit 3277b58 are
listed below. At every entry the Liberty is the longer.

=============  =============  =============
Corner         Rise, % of     Fall, % of
               the Liberty    the Liberty
=============  =============  =============
tt_025C_1v80   0.9            0.3
ss_100C_1v60   1.3            0.4
ss_n40C_1v60   0.8            0.6
=============  =============  =============

**Clock-driver charge.** compare/clock_charge.tcl drives GCLK with eight CLK
pins of axlift_lsdff_1 at their tt Liberty capacitance plus 10 fF of wiring,
46.08 fF, from a 10 ns CLK with GATE high, and reads the charge drawn from
VPWR in one cycle with and without the load. The load's share is that charge
less the unloaded one, and is compared with C times VPWR. The cell's own
charge is the unloaded figure. A unit test drives a capacitor through a
switch stand-in and finds C times V within 1 %. From ``tclsh
compare/clock_charge.tcl CELL CORNER`` at commit 1895c30, in fC:

=================  ==============  ==============  ==============  ==============
Figure             icgiso_1, tt    dlclkp_1, tt    icgiso_1,       dlclkp_1,
                                                   ss_n40C_1v60    ss_n40C_1v60
=================  ==============  ==============  ==============  ==============
Charge a cycle     100.42          110.53          89.07           97.85
Own charge         16.59           26.51           14.77           23.38
Load's share       83.83           84.02           74.30           74.47
C times V          82.95           82.95           73.73           73.73
=================  ==============  ==============  ==============  ==============

The load's share is 0.8 % to 1.3 % above C times V. The loaded edges are
slower, so the output stage conducts across for longer; that share of the
charge was not separated.

**Against the kit.** The table below sets icgiso_1 beside the kit's
sky130_fd_sc_hd__dlclkp_1, extracted from its GDS by ``signoff extract``, on
the same benches: the characteriser (``tclsh char/char.tcl CELL CORNER`` at
commit 3277b58) for timing and pin capacitance, with CLK to GCLK read at a
CLK slew of 0.122 ns and 8.98 fF on GCLK and setup and hold at CLK and GATE
slews of 0.5 ns, and the swept AC bench (commit 10dd43f) for the CLK
capacitance. dlclkp_1 has no SLEEP.

======================  ==============  ==============  ==============  ==============
Figure                  icgiso_1, tt    dlclkp_1, tt    icgiso_1,       dlclkp_1,
                                                        ss_n40C_1v60    ss_n40C_1v60
======================  ==============  ==============  ==============  ==============
Area, um2               20.02           17.52           20.02           17.52
CLK capacitance, fF     6.17            4.65            5.97            4.38
CLK, swept AC, fF       6.08            4.73            5.97            4.45
GATE capacitance, fF    1.90            1.87            1.73            1.72
CLK to GCLK, ps, r / f  181 / 238       193 / 185       308 / 383       326 / 303
GATE setup, ps, r / f   240 / 497       150 / 258       353 / 809       198 / 449
GATE hold, ps, r / f    -168 / -485     -108 / -198     -216 / -791     -156 / -359
Clock-driver own        16.6            26.5            14.8            23.4
charge, fC
======================  ==============  ==============  ==============  ==============

icgiso_1 loses to dlclkp_1 in area (14 %), CLK capacitance (31 % to 36 %),
CLK to GCLK fall (28 % slower at tt) and GATE setup, which is 90 ps to 360 ps
longer, most for a falling GATE. The falling-GATE figures of both cells are
stricter than the kit's Liberty (section 6.5). It wins on the
clock driver's own charge, 37 % less at both corners, and on CLK to GCLK rise
by 5 % to 6 %, and it adds SLEEP, which dlclkp_1 has not.

6. Liberty and Verilog
======================

6.1 Liberty
-----------

Liberty is written for each locked corner as lib/axlift__CORNER.lib by the
characteriser in char/, from ngspice runs on the netlist that
``signoff extract`` writes from the layout. Each corner's session loads the
kit's combined models once and runs every point in one control block. The
tables use the kit's 7 by 7 index (input slew 0.01 ns to 1.5 ns, load
0.0005 pF to 0.161 pF) and its thresholds, 50 % for delay and 20 % and 80 % for
slew, each taken on the pin's related rail, so a VDDL input switches at half
of VDDL. The input is a straight ramp. voltage_map VDDL in each file is the
corner's vddl from the specification's limits, 1.00 V at the corners without a
suffix and 1.80 V at the three named _vddl1v80, and the writer stops if the two
differ.

6.2 Level-shifter and isolation attributes
------------------------------------------

The files carry the attributes below. Whether a tool reads each one was found
by giving it a value that breaks its syntax in a copy of the tt Liberty and
reading the copy with read_liberty in sta (OpenSTA 3.1.0) and in openroad
(26Q2). A tool that reads the attribute warns about the value (STA-1228,
STA-1238 or STA-1279), and one that ignores it reads the copy without a word.
The probe shows that a tool parses an attribute, not what it does with it.
Neither tool reports these attributes through Tcl (get_property and
report_lib_cell know none of them), and the names of the attributes that both
ignore do not occur in either program. tests/attributes.test repeats the
probe.

=========================  =========  =====================  =======  ========
Attribute                  Where      Cells                  OpenSTA  OpenROAD
=========================  =========  =====================  =======  ========
is_level_shifter           cell       lslh_1, lsiso_1        read     read
level_shifter_type (LH)    cell       lslh_1, lsiso_1        read     read
input_voltage_range        cell       lslh_1, lsiso_1        ignored  ignored
output_voltage_range       cell       lslh_1, lsiso_1        ignored  ignored
level_shifter_data_pin     pin A      lslh_1, lsiso_1        read     read
level_shifter_enable_pin   pin SLEEP  lsiso_1                ignored  ignored
input_signal_level         pin A      lslh_1, lsiso_1        ignored  ignored
is_isolation_cell          cell       iso0_1, lsiso_1        read     read
isolation_cell_data_pin    pin A      iso0_1, lsiso_1        read     read
isolation_cell_enable_pin  pin SLEEP  iso0_1, lsiso_1        read     read
power_down_function        pin X      all three              ignored  ignored
=========================  =========  =====================  =======  ========

No tool of this flow reads the attributes marked ignored, so nothing but their
writer checks their values.

6.3 Verilog
-----------

Each cell has a model verilog/CELL.v. Its specify block is generated from the
tt Liberty and takes the middle entry of each delay table. Yosys 0.69 stops at
the specify block unless it is given -specify, so verilog/axlift__blackbox.v
holds a blackbox module of every built cell for ``read_verilog -lib``, with the
supply ports under USE_POWER_PINS as in the models. It is generated from the
models' port lists by verilog/blackbox.tcl.

Without USE_POWER_PINS each model gives X = A (lslh_1) or X = A & !SLEEP, and
icgiso_1 gives GCLK = CLK & E. With it, the output is unknown while a supply
that it depends on is off and no clamp holds it, as listed below. A supply
counts as on at 1 and VGND at 0, and 0, z and x all count as off.

==================================  ========  ===========  ===========  ===========
Supplies and SLEEP                  lslh_1    iso0_1       lsiso_1      icgiso_1
==================================  ========  ===========  ===========  ===========
VPWR, VGND and VDDL on              A         A & !SLEEP   A & !SLEEP   CLK & E
VDDL off, SLEEP at 1                x         (no VDDL)    0            (no VDDL)
VDDL off, SLEEP at 0 or unknown     x         (no VDDL)    x            (no VDDL)
VPWR off or VGND not at 0           x         x            x            x
==================================  ========  ===========  ===========  ===========

The values stand for ngspice runs on the extracted netlists at tt_025C_1v80.
With VDDL off and A at 0 the DCVS pair of lslh_1, and of lsiso_1 with SLEEP at
0, holds X at 1.80 V or 0 V, wherever it was before. With SLEEP at 1 the clamp
of lsiso_1 holds X at 0 V with VDDL at 0 V or floating. With VPWR off or VGND
raised to VPWR, X keeps up to 0.44 V or sits between 1.4 V and 2.0 V whatever
the inputs are. The models give x for VDDL off with A at 1 as well, although a
forced A at 1.00 V still lifts X, because a driver in an island that is off
gives no 1. iso0_1 ignores VPB and VNB, which are its wells. tests/models.test
holds the runs and compares every supply and input level of each model with
them in Icarus Verilog, with and without USE_POWER_PINS.

The model of axlift_lsdff_1 takes D at each CLK rise. With USE_POWER_PINS, a
CLK rise while VDDL is off writes x, because the island no longer drives the
master, and Q otherwise keeps its value through sleep, because the slave is
supplied from VPWR. Q is x while VPWR is off, and stays x once VPWR returns
until a CLK rise writes it. Its specify block holds the CLK to Q delay, a
$setuphold for each edge of D and the minimum CLK pulse widths, from the
middle entries of the tt Liberty.

The model of axlift_icgiso_1 holds E in a latch that is open while CLK is low
and takes GATE & !SLEEP, and gives GCLK = CLK & E. SLEEP enters ahead of the
latch, as in the circuit, so a SLEEP rise while CLK is high leaves the GCLK
pulse whole, and GCLK stays low from the next low phase. With CLK unknown the
latch keeps its level only where GATE & !SLEEP gives the same level. With
USE_POWER_PINS the latch loses its level while VPWR is off or VGND is not at
0, and E stays x until CLK is low again with both supplies on. VPB and VNB
are wells and are ignored. Its specify block holds the CLK to GCLK delay, a
$setuphold for each edge of GATE and of SLEEP against the CLK rise and the
minimum CLK pulse widths, from the middle entries of the tt Liberty.

tests/models.test runs icgiso_1 through one sequence of 22 CLK phases of
10 ns, in Icarus Verilog and in ngspice on the extracted netlist at
tt_025C_1v80, and compares GCLK at the end of each phase. The sequence
captures GATE at both levels, moves GATE and then SLEEP 2 ns after a CLK rise,
turns VPWR off and raises VGND to VPWR, each for one low and one high phase,
and brings them back while CLK is low. GCLK stays at 1.80 V through the high
phase in which SLEEP rises, and at 0 V from the next low phase. With VPWR at
0 V it sits between -0.07 V and -0.02 V, and with VGND at VPWR between 1.36 V
and 1.53 V, where the model gives x. These figures come from the run at commit
9b912a1, and a run at a five times smaller time step gives the same levels.

6.4 Flip-flop constraints
-------------------------

The characteriser bisects the setup, hold and minimum pulse widths of a
flip-flop on the kit's constraint grid, the clock slews 0.01 ns, 0.5 ns and
1.5 ns by the data slews of the same values (template vio_3_3_1 of
sky130_fd_sc_hd__dfxtp_1). The nine points of a constraint are nine copies of
the cell in one transient, so each bisection step is one transient. Times are
taken between the 50 % crossings of the pins, and Q carries 0.5 fF.

The nominal delay is the time from the clock rise to Q within 10 % of its new
rail, with D settled 5 ns before, for each clock slew and edge of Q. A step
passes where Q lies within 10 % of the rail that it must reach both at 1.2
times the nominal delay after the judged clock rise and 6 ns later, at the end
of the run. Each figure is the least value that passed, so the flop works at
it with its delay pushed out by at most 20 %. The constraints are defined as
listed below.

=================  ===================================================  ==============
Figure             Step                                                 Q must reach
=================  ===================================================  ==============
setup, rise/fall   D takes its new level the tried time before the      the new level
                   clock rise
hold, rise/fall    D, settled at its old level, leaves it the tried     the old level
                   time after the clock rise
pulse width high   a high clock pulse of the tried width, with D        each new level
                   changed in the low phase before it; two pulses
                   write a 1 and then a 0
pulse width low    a low clock pulse of the tried width, with D         each new level
                   changed in the high phase before it; two pulses
                   write a 1 and then a 0
=================  ===================================================  ==============

Rise and fall of a setup or hold name the edge of D. Setup and hold are
bisected in 9 steps over 0.7 ns plus half of the two ramps either side of 0,
the pulse widths in 7 steps from 0 to 1.5 ns plus half the clock ramp. A point
that never passed, or never failed, stops the characterisation. The clock ramps
keep their slew in a pulse, so a pulse narrower than its ramp is a triangle
whose edges cross half the swing the tried width apart.

6.5 Clock-gate constraints
--------------------------

A clock gate (axlift_icgiso_1) is characterised as a latch that is open
while CLK is low and an AND of CLK and the latched enable E, with
E = GATE & !SLEEP. Its Liberty takes the clock-gating form of the kit's
sky130_fd_sc_hd__dlclkp_1: clock_gating_integrated_cell latch_posedge, the
latch as a statetable on the internal pin M0, GCLK with state_function
CLK&M0, and clock_gate_clock_pin, clock_gate_enable_pin and
clock_gate_out_pin on CLK, GATE and GCLK. SLEEP is a plain input with its
own setup and hold. The CLK to GCLK arc is combinational and
positive_unate on the 7 by 7 index, with E latched at 1.

Setup and hold of GATE and of SLEEP are bisected against the CLK rise on
the grid and with the nine copies, steps and spans of section 6.4. GCLK
carries 0.5 fF. A step passes where GCLK gives a full pulse of the enable
that must be latched, or no pulse at all, as listed below. Each figure is
the least value that passed.

=============  =====================================================  ================
Enable         Step                                                   GCLK must give
=============  =====================================================  ================
latched at 1   the clock rises, and GCLK is judged from 1.2 times      a full pulse,
               the nominal delay after the CLK crossing to the end     within 10 % of
               of the 5 ns high phase                                  VPWR throughout
latched at 0   the clock rises, and GCLK is judged from the start      no pulse, within
               of the CLK ramp to the end of the high phase            10 % of VGND
                                                                       throughout
=============  =====================================================  ================

The nominal delay is the time from the CLK rise to GCLK within 10 % of
VPWR, with E latched at 1 from the operating point, for each clock slew.
The constraints are defined as listed below. The other control sits where
the one judged moves E, so SLEEP is at 0 in the GATE runs and GATE at 1 in
the SLEEP runs, and the control starts at its old level in the
operating point, the state that a long low phase of CLK leaves.

=================  =====================================================  ===============
Figure             Step                                                   Enable judged
=================  =====================================================  ===============
setup, rise/fall   the control takes its new level the tried time         the new one
                   before the CLK rise
hold, rise/fall    the control leaves its old level the tried time        the old one
                   after the CLK rise
pulse width high   a high CLK pulse of the tried width after GATE set E   E at 1, then 0
                   in the low phase before it; GCLK must reach 90 % of
                   VPWR and be back below 10 % 5 ns after the pulse
                   starts, and a second pulse after GATE cleared E must
                   give none
pulse width low    a low CLK pulse of the tried width after GATE cleared  E at 0, then 1
                   E in the high phase before it; after the CLK rise
                   GCLK must give none, and after a second low pulse,
                   with E set in the high phase before, a full pulse
=================  =====================================================  ===============

Rise and fall name the edge of the control. A SLEEP rise clears E, so
its setup is judged on no pulse and its hold on a full pulse, the
reverse of GATE. The table runs also give the pin capacitances, the
internal power of each control with CLK low and high, the CLK pin's own
energy with GCLK still, and leakage in every state of CLK, the controls
and GCLK (twelve states for icgiso_1, in two runs of at most nine copies).
The table runs are solved with the tolerances of the combinational
tables (trtol 0.15), the reference, constraint, pulse and leakage runs
with chgtol 1e-15 and trtol 3.

The characteriser was checked on the kit's dlclkp_1, extracted by
``signoff extract``, at tt_025C_1v80 by ``tclsh tests/one.tcl
tests/gatechar.test`` at commit 3277b58. The figures below are at a
clock slew of 0.5 ns and a GATE slew of 0.5 ns, and CLK to GCLK at a
slew of 0.053 ns into 0.0615 pF, interpolated in the kit's table.

========================  ==========  ===========
Figure                    Measured    Kit Liberty
========================  ==========  ===========
CLK to GCLK rise          0.5635 ns   0.5238 ns
CLK to GCLK fall          0.3273 ns   0.3329 ns
setup, GATE rise          0.1497 ns   0.1521 ns
hold, GATE rise           -0.1078 ns  -0.1152 ns
setup, GATE fall          0.2576 ns   0.1656 ns
hold, GATE fall           -0.1977 ns  -0.1616 ns
CLK capacitance           4.647 fF    4.151 fF
minimum low pulse, CLK    0.449 ns    0.833 ns
========================  ==========  ===========

The figures of a falling GATE differ from the kit's because no pulse
means GCLK below 10 % of VPWR here, and a runt that the kit's criterion
allows fails this one. The whole corner took 141 s on one core in that
run. A second simulation at a five times smaller step with the constraint
runs' solver options works at each stated figure and is disturbed 30 %
short of it. With chgtol 1e-16 and trtol 0.15 the boundary moves 3 ps
later for a rising GATE and 7 ps later for a falling one, so at the
stated setup of a falling GATE GCLK rises to 0.24 V, and 10 ps later it
works.

A corner of axlift_icgiso_1, with eight constraints and table runs of 18
phases, took 339 s on one core beside one other session (``taskset -c 3
tclsh char/char.tcl axlift_icgiso_1 tt_025C_1v80`` at commit 3277b58), and
580 s to 626 s a corner for all six under ``make -j8``, eight sessions at
once. The plan's budget of two minutes a corner is not met, and stands in
the open list.

The boundary of a full pulse is soft on axlift_icgiso_1. Near the
stated setup of a rising GATE the latch is only partly set, so the least
GCLK over the window climbs slowly with the setup and scatters by about
50 mV between runs that differ only in their time points. On one copy
at tt, at the middle point of the grid, GCLK reaches 1.54 V at the
stated 0.2396 ns and works from 10 ps later, with the characteriser's
options at its own step, at a five times smaller one and with chgtol
1e-16 and trtol 0.15. A falling GATE is sharp and works from 5 ps past
its stated 0.4971 ns. The stated figures therefore hold to about 10 ps
at that point. The deck is tests/cases/probes/icgiso_setup_band.sp,
run at commit 23e55ff on the layout of commit 6e707c4.

6.6 Clock-pin capacitance
-------------------------

The CLK capacitance of lsdff_1 and icgiso_1 in the Liberty is checked by a
second measurement, the small-signal bench benches/clock_cap.tcl, which takes
the cells to sweep on its command line. It holds D of lsdff_1 at 0 and GATE
and SLEEP of icgiso_1 at VPWR and 0, steps the DC bias of CLK from 0 V to VPWR
in 20 mV steps, and at each step reads imag(I) / (2 pi f V) at 1 kHz. The
figure is the mean over the bias range, taken by the trapezoidal rule. The
Liberty value is the mean of rise_capacitance and fall_capacitance, or
capacitance where the pin states neither, and the spec row clock_cap_error
allows 10 % between the two. The bench fails if the same sweep at 100 Hz
differs by more than 0.5 %, because the pin was then swept above its
low-frequency limit. At 10 kHz lsdff_1 failed that test at ss_n40C_1v60
(4.4238 fF against 4.4466 fF at 1 kHz); its mean there is flat from 1 Hz to
100 Hz (4.4394 fF) and 4.4379 fF at 1 kHz.

The row on the extracted cells, from ``signoff sim signoff/axlift.toml
clock_cap`` at commit c232f4f with the Liberty of commit 10dd43f, in fF:

=====================  =======  =======  =======  ========  ========  ========
Corner                 lsdff_1  lsdff_1  lsdff_1  icgiso_1  icgiso_1  icgiso_1
                       swept    Liberty  error    swept     Liberty   error
=====================  =======  =======  =======  ========  ========  ========
tt_025C_1v80           4.181    4.511    7.3 %    6.079     6.175     1.5 %
ss_100C_1v60           4.663    4.463    4.5 %    5.940     6.063     2.0 %
ss_n40C_1v60           4.447    4.316    3.0 %    5.969     5.968     0.0 %
tt_025C_1v80_vddl1v80  4.522    4.698    3.7 %    6.079     6.175     1.5 %
ss_100C_1v60_vddl1v80  4.237    4.626    8.4 %    5.940     6.063     2.0 %
ss_n40C_1v60_vddl1v80  4.632    4.487    3.2 %    5.969     5.968     0.0 %
=====================  =======  =======  =======  ========  ========  ========

The row is met at every corner. The Liberty of each cell is the charge over
the whole window of each characterised edge, and the bench matches that
window (see below). The rest of the gap is most likely charge that only a
transient sees, such as the regeneration of lsdff_1's master; it was not
separated. lsdff_1 at ss_100C_1v60_vddl1v80 read 4.305 fF when swept alone
(commit 9645611) and 4.237 fF beside icgiso_1 in the same deck. Each bias
point finds its operating point afresh, and a latch of lsdff_1 can settle
either way; the deck's other cell changes the path of that search.

One bias point is not enough, because the first clock inverter has a Miller
peak at its trip point. The table below gives the bench on the kit's
sky130_fd_sc_hd__dfxtp_1 as extracted by ``signoff extract``, with 0.49 fF of
wiring on CLK, beside the charge over swing of 0.089 ns edges (0.053 ns from
20 % to 80 %).

=============  ======  =================  =============  =============  =======
Corner         Swept   Peak               Ramp charge,   Half-period    Kit
               mean                       rise / fall    charge         Liberty
=============  ======  =================  =============  =============  =======
tt_025C_1v80   2.039   8.88 at 0.80 V     1.741 / 1.620  2.037          1.794
ss_n40C_1v60   1.892   11.81 at 0.68 V    1.564 / 1.485  1.911          1.500
=============  ======  =================  =============  =============  =======

All capacitances are in fF. The pin reads 1.72 fF at 0 V at both corners, and
1.51 fF and 1.54 fF at VPWR.

The swept mean is the charge that the pin takes while the cell moves slowly
from one operating point to the next, wiring included. A transient edge
delivers the same charge only once every inner node has settled, so the
bench matches the charge over a whole half period of CLK (5 ns), within
0.1 % at tt and 1.0 % at ss_n40C_1v60. The charge over the ramp alone is 14 %
to 22 % smaller. When the ramp ends the two clock inverters are still
switching, and the charge that their Miller feedback returns through the pin
(the gate-drain capacitance of the first inverter and 0.22 fF of wiring
between CLK and its output) arrives later. The characteriser integrates
the input charge over the whole window of each edge, so the bench and the
Liberty count the same charge. The kit's Liberty lies close to the ramp
figures, and the bench reads 14 % (tt) and 26 % (ss_n40C_1v60) above it.

At ss_n40C_1v60 the peak is 0.1 V wide, and the 20 mV sweep reads 0.9 %
below a 4 mV one. A sweep cannot see charge from a jump of the operating
point, such as a latch that regenerates as CLK passes its trip point, which
only a transient includes. tests/clock_cap.test repeats these runs.

7. Typical timing
=================

The typical figures are those of the tt_025C_1v80 corner, with VDDL at
1.00 V. The specify blocks of the Verilog models carry the same entries.

.. include:: cell_timing.rst

8. Open items
=============

Every check that is not met yet is listed in signoff/pending, a row each with
its reason, and every sign-off run prints that list.
