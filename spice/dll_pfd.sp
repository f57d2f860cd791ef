* Phase detector core: PFD, reset and clear paths, late and window samplers
* All own transistors: the kit flops carry about 1,100 extracted elements
* each and cut the loop's time step twentyfold.

* Every crossing between a tap and the PFD flops or the late and window
* samplers is at least 8 fins (8.8 mV sigma), four times the first cut.
* Drivers stay within about twice their load, because the kit's devices
* carry no junction capacitance. A deck that holds this block needs a charge
* tolerance near its nodes' charge (chgtol=1e-16), or the time step is set
* by the maximum alone and stops at a fast edge.

* inverter, 2 fins
.subckt pd_inv vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=2
Mn y a vss vss nmos_lvt l=21n nfin=2
.ends pd_inv

.subckt pd_inv4 vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=4 $ twice pd_inv, for loads of 8 to 16 fins
Mn y a vss vss nmos_lvt l=21n nfin=4 $ as Mp
.ends pd_inv4

.subckt pd_inv6 vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=6 $ sized to the pump's up or dn gates and the complement driver
Mn y a vss vss nmos_lvt l=21n nfin=6 $ as Mp
.ends pd_inv6

.subckt pd_inv8 vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=8 $ 8.8 mV sigma at a matched crossing
Mn y a vss vss nmos_lvt l=21n nfin=8 $ as Mp
.ends pd_inv8

* receiver inverter, alike on every tap
.subckt pd_rx vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=12 $ 7.2 mV sigma where the tap's edge crosses, and a fan-out of three into r0's 72 fins
Mn y a vss vss nmos_lvt l=21n nfin=12 $ as Mp
.ends pd_rx

.subckt pd_drv10 vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=10 $ the samplers' clock edge sets how long t5 reads through, and 10 fins into their 104 fins put late at t0
Mn y a vss vss nmos_lvt l=21n nfin=10 $ as Mp
.ends pd_drv10

.subckt pd_drv12 vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=12 $ drives the first pair and a sampler, 28 fins, fast enough that late sits at t0 and the window about it
Mn y a vss vss nmos_lvt l=21n nfin=12 $ as Mp
.ends pd_drv12

.subckt pd_drv16 vdd vss a y
Mp y a vdd vdd pmos_lvt l=21n nfin=16 $ the reset gates of both flops, 64 fins
Mn y a vss vss nmos_lvt l=21n nfin=16 $ as Mp
.ends pd_drv16

.subckt pd_nand2 vdd vss a b y
Mpa y a vdd vdd pmos_lvt l=21n nfin=2
Mpb y b vdd vdd pmos_lvt l=21n nfin=2
Mna y a x vss nmos_lvt l=21n nfin=2
Mnb x b vss vss nmos_lvt l=21n nfin=2
Cw x vss {cwire}
.ends pd_nand2

.subckt pd_nand2x4 vdd vss a b y
Mpa y a vdd vdd pmos_lvt l=21n nfin=4 $ twice pd_nand2, for a load of 16 fins
Mpb y b vdd vdd pmos_lvt l=21n nfin=4 $ as Mpa
Mna y a x vss nmos_lvt l=21n nfin=4 $ as Mpa
Mnb x b vss vss nmos_lvt l=21n nfin=4 $ as Mpa
Cw x vss {cwire}
.ends pd_nand2x4

.subckt pd_nand2x8 vdd vss a b y
Mpa y a vdd vdd pmos_lvt l=21n nfin=8 $ 8.8 mV sigma at a matched crossing
Mpb y b vdd vdd pmos_lvt l=21n nfin=8 $ as Mpa
Mna y a x vss nmos_lvt l=21n nfin=8 $ as Mpa
Mnb x b vss vss nmos_lvt l=21n nfin=8 $ as Mpa
Cw x vss {cwire}
.ends pd_nand2x8

.subckt pd_nor2 vdd vss a b y
Mpa x a vdd vdd pmos_lvt l=21n nfin=2
Mpb y b x vdd pmos_lvt l=21n nfin=2
Mna y a vss vss nmos_lvt l=21n nfin=2
Mnb y b vss vss nmos_lvt l=21n nfin=2
Cw x vss {cwire}
.ends pd_nor2

* y = !((a & b) | (c & d)), four times the first cut
.subckt pd_aoi22 vdd vss a b c d y
Mpa x a vdd vdd pmos_lvt l=21n nfin=12 $ 7.2 mV sigma where upq or dnq crosses
Mpb x b vdd vdd pmos_lvt l=21n nfin=12 $ as Mpa
Mpc y c x vdd pmos_lvt l=21n nfin=12 $ as Mpa
Mpd y d x vdd pmos_lvt l=21n nfin=12 $ as Mpa
Mna y a xa vss nmos_lvt l=21n nfin=8 $ 8.8 mV sigma at a matched crossing
Mnb xa b vss vss nmos_lvt l=21n nfin=8 $ as Mna
Mnc y c xc vss nmos_lvt l=21n nfin=8 $ as Mna
Mnd xc d vss vss nmos_lvt l=21n nfin=8 $ as Mna
Cw1 x vss {cwire}
Cw2 xa vss {cwire}
Cw3 xc vss {cwire}
.ends pd_aoi22

* TSPC flop, rising edge, four times the first cut; qb is dynamic while clk
* is low, so use it only where the clock runs at 200 MHz or faster
.subckt pd_tspc vdd vss clk d q qb
Mp1 x1 d vdd vdd pmos_lvt l=21n nfin=8 $ 8.8 mV sigma at the sampling race
Mp2 a clk x1 vdd pmos_lvt l=21n nfin=8 $ as Mp1
Mn1 a d vss vss nmos_lvt l=21n nfin=4 $ half of Mp1 as in the first cut, because the ratio sets how long data still reads through after the clock
Mp3 b clk vdd vdd pmos_lvt l=21n nfin=8 $ as Mp1
Mn2 b a x2 vss nmos_lvt l=21n nfin=8 $ as Mp1
Mn3 x2 clk vss vss nmos_lvt l=21n nfin=8 $ as Mp1
Mp4 qb b vdd vdd pmos_lvt l=21n nfin=4 $ b has settled when it turns, so half of Mp1 keeps qb from a bare-node edge
Mn4 qb clk x3 vss nmos_lvt l=21n nfin=4 $ as Mp4
Mn5 x3 b vss vss nmos_lvt l=21n nfin=4 $ as Mp4
Xq vdd vss qb q pd_inv
Cw1 x1 vss {cwire}
Cw2 a vss {cwire}
Cw3 b vss {cwire}
Cw4 x2 vss {cwire}
Cw5 x3 vss {cwire}
Cw6 qb vss {cwire}
.ends pd_tspc

* static master-slave flop, rising edge, active-low reset, four times the
* first cut; keepers are half the transmission gates, which overwrite them
.subckt pd_dffr vdd vss clk d rn q qn
Xck vdd vss clk clkb pd_inv8
Mm1 m clkb d vss nmos_lvt l=21n nfin=8 $ 8.8 mV sigma at a matched crossing
Mm2 m clk d vdd pmos_lvt l=21n nfin=8 $ as Mm1
Xm vdd vss m rn mb pd_nand2x8
Mmf1 mf mb vdd vdd pmos_lvt l=21n nfin=2 $ keeper inverter, loaded by transmission gate channels alone, so kept at the first cut's drive
Mmf2 mf mb vss vss nmos_lvt l=21n nfin=2 $ as Mmf1
Mm3 m clk mf vss nmos_lvt l=21n nfin=4 $ keeper gate, half a transmission gate
Mm4 m clkb mf vdd pmos_lvt l=21n nfin=4 $ as Mm3
Ms1 s clk mb vss nmos_lvt l=21n nfin=8 $ as Mm1
Ms2 s clkb mb vdd pmos_lvt l=21n nfin=8 $ as Mm1
Xs vdd vss s sb pd_inv8
Xqn vdd vss sb rn qn pd_nand2x8
Ms3 s clkb qn vss nmos_lvt l=21n nfin=4 $ as Mm3
Ms4 s clk qn vdd pmos_lvt l=21n nfin=4 $ as Mm3
Xq vdd vss qn q pd_inv8
Cw1 clkb vss {cwire}
Cw2 m vss {cwire}
Cw3 mb vss {cwire}
Cw4 mf vss {cwire}
Cw5 s vss {cwire}
Cw6 sb vss {cwire}
.ends pd_dffr

* The tap samplers (dll_sample) take their clocks from c0s and c0w, and the
* guard decode (dll_guard) drives pass, long and short into the output gates.
.subckt dll_pfd vdd vss t0 t5 guard_en pass long short up upb dn dnb late inwin c0s c0w
+ divclk

* tap receivers, alike on every tap
Xr0 vdd vss t0 r0 pd_rx
Xr5 vdd vss t5 r5 pd_rx

* t0 and t5 fan out through alike inverters, so both PFD clocks see the
* same load
Xc0u vdd vss r0 c0u pd_inv8
Xc0s vdd vss r0 c0s pd_drv12
Xc0w vdd vss r0 c0w pd_drv10
Xc0r vdd vss r0 divclk pd_inv
Xc5u vdd vss r5 c5u pd_inv8
Xd5 vdd vss r5 d5 pd_drv12
Xc5w vdd vss r5 c5w pd_drv10
Xc5x vdd vss r5 c5x pd_inv

* PFD
Xfu vdd vss c0u vdd rn upq upqn pd_dffr
Xfd vdd vss c5u vdd rn dnq dnqn pd_dffr

* reset when both are set, delayed by six inverters (over 30 ps at ff_cold)
* The last stages taper up to the 64 fins of reset gate in the two flops,
* because a slow rn edge turns their gates' offsets into skew.
Xboth vdd vss upq dnq both pd_nand2
Xrd1 vdd vss both rd1 pd_inv
Xrd2 vdd vss rd1 rd2 pd_inv
Xrd3 vdd vss rd2 rd3 pd_inv
Xrd4 vdd vss rd3 rd4 pd_inv
Xrd5 vdd vss rd4 rd5 pd_inv
Xrd6 vdd vss rd5 rd6 pd_inv4
Xrst vdd vss rd6 clrb rst pd_nand2x8
Xrn vdd vss rst rn pd_drv16

* clear pulse on the falling edge of t0, so t5 pairs with the nearest rising edge
Xcd1 vdd vss c0s cd1 pd_inv
Xcd2 vdd vss cd1 cd2 pd_inv
Xcd3 vdd vss cd2 cd3 pd_inv
Xcd4 vdd vss cd3 cd4 pd_inv
Xcd5 vdd vss cd4 cd5 pd_inv
Xcd6 vdd vss cd5 cd6 pd_inv
Xclr vdd vss r0 cd6 clrb pd_nand2x4
* dummy of the clear gate, so r5 carries the load of r0
Xclr5 vdd vss r5 vss clr5 pd_nand2x4

* dummy of the window clock's load, about 100 fins of sampler clock
Cc5w c5w vss {6f*cspread}

* t5 samplers on t0
* A TSPC flop still reads data that rises shortly after its clock, by about
* one inverter pair's delay at this clock's edge rate (the samplers' clocks
* on a driver of a tenth of their fins). Each sampler takes t5 through its
* own pair count, so the late flop's threshold sits at t0 and the other two
* bound the window at about one pair either side, at every corner.
Xwd1 vdd vss d5 wd1 pd_inv8
Xwd2 vdd vss wd1 wd2 pd_inv8
Xwd3 vdd vss wd2 wd3 pd_inv8
Xwd4 vdd vss wd3 wd4 pd_inv8
Xlate vdd vss c0w wd2 t5s t5sb pd_tspc
Xlo vdd vss t5s late pd_inv

* window: t5 within about 10 ps of t0
Xwe vdd vss c0w d5 we web pd_tspc
Xwl vdd vss c0w wd4 wl wlb pd_tspc
* dummy of wd3's gate, so the second pair is loaded as the first
Cwd4 wd4 vss {1f*cspread}
Xwin vdd vss web wl inwin pd_nor2

* outputs, up and dn through alike gates; pass, long and short come from the guard
Xou vdd vss upq pass guard_en long upi pd_aoi22
Xod vdd vss dnq pass guard_en short dni pd_aoi22
Xub vdd vss upi up pd_inv6
Xubb vdd vss up upb pd_inv4
Xdb vdd vss dni dn pd_inv6
Xdbb vdd vss dn dnb pd_inv4

* wire loads
Cw1 r0 vss {cwire}
Cw6 r5 vss {cwire}
Cw7 c0u vss {cwire}
Cw9 divclk vss {cwire}
Cw10 c5u vss {cwire}
Cw11 d5 vss {cwire}
Cw12 upq vss {cwire}
Cw13 dnq vss {cwire}
Cw14 rn vss {cwire}
Cw15 both vss {cwire}
Cw16 clrb vss {cwire}
Cw20 upi vss {cwire}
Cw21 dni vss {cwire}
Cw24 c5x vss {cwire}
Cw25 cd1 vss {cwire}
Cw26 cd2 vss {cwire}
Cw27 cd3 vss {cwire}
Cw28 cd4 vss {cwire}
Cw29 cd5 vss {cwire}
Cw30 cd6 vss {cwire}
Cw35 dnqn vss {cwire}
Cw39 rd1 vss {cwire}
Cw40 rd2 vss {cwire}
Cw41 rd3 vss {cwire}
Cw42 rd4 vss {cwire}
Cw43 rd5 vss {cwire}
Cw44 rd6 vss {cwire}
Cw45 rst vss {cwire}
Cw47 t5s vss {cwire}
Cw48 t5sb vss {cwire}
Cw53 upqn vss {cwire}
Cw62 wd1 vss {cwire}
Cw63 wd2 vss {cwire}
Cw64 wd3 vss {cwire}
Cw65 wd4 vss {cwire}
Cw66 we vss {cwire}
Cw67 web vss {cwire}
Cw68 wl vss {cwire}
Cw69 wlb vss {cwire}
Cw70 clr5 vss {cwire}
Cw72 c5w vss {cwire}
.ends dll_pfd
