* ------------------------------------------------------------------
* icg_cell.spice: behavioural clock gate for the runt bench
* ------------------------------------------------------------------

* E follows GATE & !SLEEP with time constant tau while CLK is below
* half of VPWR and holds once CLK has passed it. GCLK rises with CLK
* from 60 % of VPWR, so E is held before GCLK moves. With linear = 0,
* GCLK is top times that share of VPWR once E is past 0.5, and leak
* times it below; with linear = 1 it is E times that share, so an E
* held between the rails gives a runt.
.subckt icg_cell CLK GATE SLEEP VGND VPWR GCLK linear=0 top=1 leak=0 tau=20p
Ben     EN    VGND  V = 0.25 * (1 + tanh((v(GATE,VGND) - 0.5 * v(VPWR,VGND)) / 0.01)) * (1 - tanh((v(SLEEP,VGND) - 0.5 * v(VPWR,VGND)) / 0.01))
Bck     CK    VGND  V = 0.5 * (1 + tanh((v(CLK,VGND) - 0.5 * v(VPWR,VGND)) / 0.01))
Be      VGND  E     I = {1p / tau} * (1 - v(CK,VGND)) * (v(EN,VGND) - v(E,VGND))
Ce      E     VGND  1p
Re      E     VGND  1T
Bup     UP    VGND  V = min(max((v(CLK,VGND) - 0.6 * v(VPWR,VGND)) / (0.4 * v(VPWR,VGND)), 0), 1)
Bon     ON    VGND  V = {linear} * v(E,VGND) + (1 - {linear}) * 0.5 * (1 + tanh((v(E,VGND) - 0.5) / 0.001))
Bg      GCLK  VGND  V = v(VPWR,VGND) * v(UP,VGND) * ({top} * v(ON,VGND) + {leak} * (1 - v(ON,VGND)))
.ends
