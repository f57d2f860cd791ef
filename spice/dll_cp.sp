* dll_cp charge pump

* Replica servo amplifier, out follows b
.subckt dll_cp_servo vdd vss a b out vbn vbpt
* preamplifier tails
Mtn1 tn vbn tnm vss nmos_lvt l=21n nfin=1 $ Icp/8 from the 2x8 bias stack
Mtn2 tnm vbn vss vss nmos_lvt l=21n nfin=1 $ stacked to match it
Mtp1 tp vbpt tpm vdd pmos_lvt l=21n nfin=1 $ half the 2x2 pmos bias diode, Icp/8
Mtp2 tpm vbpt vdd vdd pmos_lvt l=21n nfin=1 $ stacked to match it

* complementary input pairs
Mna x1 a tn vss nmos_lvt l=21n nfin=8 $ weak inversion, 8.8 mV sigma each
Mnb x2 b tn vss nmos_lvt l=21n nfin=8 $ matches Mna
Mpa y1 a tp vdd pmos_lvt l=21n nfin=8 $ takes over below about 0.3 V
Mpb y2 b tp vdd pmos_lvt l=21n nfin=8 $ matches Mpa

* fold the pmos pair onto the x loads
My1 y1 y1 vss vss nmos_lvt l=21n nfin=2 $ low-gain diode, keeps the fold fast
My2 y2 y2 vss vss nmos_lvt l=21n nfin=2 $ matches My1
Mfy1 x2 y1 vss vss nmos_lvt l=21n nfin=2 $ 1:1 copy of My1
Mfy2 x1 y2 vss vss nmos_lvt l=21n nfin=2 $ 1:1 copy of My2

* x loads
* Plain diodes, because cross-coupled 1-fin loads came near latching under
* mismatch and the servo loop rang on three of 20 seeds at tt.
Mx1 x1 x1 vdd vdd pmos_lvt l=21n nfin=3 $ fins of the former diode and cross pair, so x rests where it did
Mx2 x2 x2 vdd vdd pmos_lvt l=21n nfin=3 $ matches Mx1

* second stage
Mts1 ts vbn tsm vss nmos_lvt l=21n nfin=1 $ Icp/8
Mts2 tsm vbn vss vss nmos_lvt l=21n nfin=1 $ stacked to match the bias
Msa d x1 ts vss nmos_lvt l=21n nfin=4 $ gm for the second stage
Msb out x2 ts vss nmos_lvt l=21n nfin=4 $ matches Msa
Mda1 d d dm vdd pmos_lvt l=21n nfin=6 $ same current density as Msp, so d sits near vbp
Mda2 dm d vdd vdd pmos_lvt l=21n nfin=6 $ stacked for output resistance
Moa1 out d om vdd pmos_lvt l=21n nfin=6 $ copy of the d diode
Moa2 om d vdd vdd pmos_lvt l=21n nfin=6 $ stacked for output resistance

C1 tn vss {cwire}
C2 tnm vss {cwire}
C3 tp vss {cwire}
C4 tpm vss {cwire}
C5 x1 vss {cwire}
C6 x2 vss {cwire}
C7 y1 vss {cwire}
C8 y2 vss {cwire}
C9 ts vss {cwire}
C10 tsm vss {cwire}
C11 d vss {cwire}
C12 dm vss {cwire}
C13 om vss {cwire}
.ends

* Dump follower, out follows b
.subckt dll_cp_follower vdd vss a b out vbn vbpt
* preamplifier tails
* At ss_hot the pump current is 8.2 uA, and with Icp/8 tails the follower
* held the dump node 5.1 to 5.5 mV below vctrl at the lock point with the
* pump off, so the tails take Icp/4.
Mtn1 tn vbn tnm vss nmos_lvt l=21n nfin=2 $ Icp/4 from the 2x8 bias stack, 3.4 mV at ss_hot
Mtn2 tnm vbn vss vss nmos_lvt l=21n nfin=2 $ stacked to match it
Mtp1 tp vbpt tpm vdd pmos_lvt l=21n nfin=2 $ as large as the 2x2 pmos bias diode, Icp/4
Mtp2 tpm vbpt vdd vdd pmos_lvt l=21n nfin=2 $ stacked to match it

* complementary input pairs
Mna x1 a tn vss nmos_lvt l=21n nfin=192 $ 1.8 mV sigma; the whole follower is 6 mV sigma
Mnb x2 b tn vss nmos_lvt l=21n nfin=192 $ matches Mna
Mpa y1 a tp vdd pmos_lvt l=21n nfin=192 $ takes over below about 0.3 V
Mpb y2 b tp vdd pmos_lvt l=21n nfin=192 $ matches Mpa

* fold the pmos pair onto the x loads
My1 y1 y1 vss vss nmos_lvt l=21n nfin=96 $ low-gain diode, keeps the fold fast
My2 y2 y2 vss vss nmos_lvt l=21n nfin=96 $ matches My1
Mfy1 x2 y1 vss vss nmos_lvt l=21n nfin=96 $ 1:1 copy of My1
Mfy2 x1 y2 vss vss nmos_lvt l=21n nfin=96 $ 1:1 copy of My2

* x loads, cross-coupled for twice the gain
Mx1 x1 x1 vdd vdd pmos_lvt l=21n nfin=96 $ diode, area for the offset
Mx2 x2 x2 vdd vdd pmos_lvt l=21n nfin=96 $ matches Mx1
Mk1 x1 x2 vdd vdd pmos_lvt l=21n nfin=48 $ half of Mx2, clear of latching under mismatch
Mk2 x2 x1 vdd vdd pmos_lvt l=21n nfin=48 $ matches Mk1

* push-pull second stage
Mts1 ts vbn tsm vss nmos_lvt l=21n nfin=4 $ Icp/2: the output carries the source-sink mismatch
Mts2 tsm vbn vss vss nmos_lvt l=21n nfin=4 $ stacked to match the bias
Msa p1 x1 ts vss nmos_lvt l=21n nfin=64 $ gm for the second stage
Msb p2 x2 ts vss nmos_lvt l=21n nfin=64 $ matches Msa
Mp1a p1 p1 p1m vdd pmos_lvt l=21n nfin=32 $ mirror diode, same ratio as the outputs
Mp1b p1m p1 vdd vdd pmos_lvt l=21n nfin=32 $ stacked with Mp1a
Mp2a p2 p2 p2m vdd pmos_lvt l=21n nfin=32 $ matches Mp1a
Mp2b p2m p2 vdd vdd pmos_lvt l=21n nfin=32 $ stacked with Mp2a
Mc2a n2 p2 c2m vdd pmos_lvt l=21n nfin=32 $ copy of p2 into the nmos diode
Mc2b c2m p2 vdd vdd pmos_lvt l=21n nfin=32 $ stacked with Mc2a
Mn2a n2 n2 n2m vss nmos_lvt l=21n nfin=32 $ mirror diode for the sink side
Mn2b n2m n2 vss vss nmos_lvt l=21n nfin=32 $ stacked with Mn2a
Moa1 out p1 om vdd pmos_lvt l=21n nfin=96 $ three 96-fin devices, twice the diode's current
Moa2 om p1 om2 vdd pmos_lvt l=21n nfin=96 $ longer stack for less drain pull
Moa3 om2 p1 vdd vdd pmos_lvt l=21n nfin=96 $ third of the stack
Mob1 out n2 on vss nmos_lvt l=21n nfin=96 $ three 96-fin devices, twice the diode's current
Mob2 on n2 on2 vss nmos_lvt l=21n nfin=96 $ longer stack for less drain pull
Mob3 on2 n2 vss vss nmos_lvt l=21n nfin=96 $ third of the stack

* Miller compensation from the output back to x2, which drives it
* inverted, splits the slow x pole (about 40 MHz) from the output pole
Cf out x2 {50f*cspread}

C1 tn vss {cwire}
C2 tnm vss {cwire}
C3 tp vss {cwire}
C4 tpm vss {cwire}
C5 x1 vss {cwire}
C6 x2 vss {cwire}
C7 y1 vss {cwire}
C8 y2 vss {cwire}
C9 ts vss {cwire}
C10 tsm vss {cwire}
C11 p1 vss {cwire}
C12 p1m vss {cwire}
C13 p2 vss {cwire}
C14 p2m vss {cwire}
C15 c2m vss {cwire}
C16 n2 vss {cwire}
C17 n2m vss {cwire}
C18 om vss {cwire}
C19 om2 vss {cwire}
C20 on vss {cwire}
C21 on2 vss {cwire}
.ends

.subckt dll_cp vdd vss up upb dn dnb en vbcp vctrl trim0 trim1 trim2 trim3 trim4 trim5
+ trimr0 trimr1 trimr2 trimr3 trimr4 trimr5
* enable
Mei enb en vdd vdd pmos_lvt l=21n nfin=2 $ static level, minimum useful size
Mej enb en vss vss nmos_lvt l=21n nfin=2 $ static level, minimum useful size

* Each side steers make before break: the vctrl switch closes before the
* dump switch opens and the dump switch closes before the vctrl switch
* opens, so the switched node never floats at a window end. The dn side
* copies the up gates and inverts both outputs, so up and dn see the same
* true-to-complement skew from the detector and their widths stay equal.

* up steering, ub = AOI21(up, en, ua) and ua = NOR3(upb, ub, enb)
Mub1 ub_p up vdd vdd pmos_lvt l=21n nfin=3 $ drives the 10-fin switch gate
Mub2 ub_p en vdd vdd pmos_lvt l=21n nfin=3 $ same as Mub1
Mub3 ub ua ub_p vdd pmos_lvt l=21n nfin=3 $ same as Mub1
Mub4 ub up ub_n vss nmos_lvt l=21n nfin=3 $ series pair, 3 fins each
Mub5 ub_n en vss vss nmos_lvt l=21n nfin=3 $ series with Mub4
Mub6 ub ua vss vss nmos_lvt l=21n nfin=2 $ holds ub low until ua falls
Mua1 ua upb ua_1 vdd pmos_lvt l=21n nfin=3 $ three in series, 3 fins each
Mua2 ua_1 ub ua_2 vdd pmos_lvt l=21n nfin=3 $ series with Mua1
Mua3 ua_2 enb vdd vdd pmos_lvt l=21n nfin=3 $ series with Mua1
Mua4 ua upb vss vss nmos_lvt l=21n nfin=2 $ parallel pull-down
Mua5 ua ub vss vss nmos_lvt l=21n nfin=2 $ parallel pull-down
Mua6 ua enb vss vss nmos_lvt l=21n nfin=2 $ parallel pull-down

* dn steering, the same gates on dn and dnb
Mxb1 xb_p dn vdd vdd pmos_lvt l=21n nfin=3 $ copy of Mub1
Mxb2 xb_p en vdd vdd pmos_lvt l=21n nfin=3 $ copy of Mub2
Mxb3 xb xa xb_p vdd pmos_lvt l=21n nfin=3 $ copy of Mub3
Mxb4 xb dn xb_n vss nmos_lvt l=21n nfin=3 $ copy of Mub4
Mxb5 xb_n en vss vss nmos_lvt l=21n nfin=3 $ copy of Mub5
Mxb6 xb xa vss vss nmos_lvt l=21n nfin=2 $ copy of Mub6
Mxa1 xa dnb xa_1 vdd pmos_lvt l=21n nfin=3 $ copy of Mua1
Mxa2 xa_1 xb xa_2 vdd pmos_lvt l=21n nfin=3 $ copy of Mua2
Mxa3 xa_2 enb vdd vdd pmos_lvt l=21n nfin=3 $ copy of Mua3
Mxa4 xa dnb vss vss nmos_lvt l=21n nfin=2 $ copy of Mua4
Mxa5 xa xb vss vss nmos_lvt l=21n nfin=2 $ copy of Mua5
Mxa6 xa enb vss vss nmos_lvt l=21n nfin=2 $ copy of Mua6

* dn switch drivers, equal so that both edges shift alike
Mda1 da xb vdd vdd pmos_lvt l=21n nfin=5 $ 10 fins of input, the load that Mup puts on ub
Mda2 da xb vss vss nmos_lvt l=21n nfin=5 $ same as Mda1
Mdb1 db xa vdd vdd pmos_lvt l=21n nfin=4 $ 8 fins of input, the load that Mud puts on ua
Mdb2 db xa vss vss nmos_lvt l=21n nfin=4 $ same as Mdb1

* amplifier tail bias
Mbn1 vbpt vbcp bnm vss nmos_lvt l=21n nfin=2 $ Icp/4, quarter of the bias stack
Mbn2 bnm vbcp vss vss nmos_lvt l=21n nfin=2 $ stacked to match it
Mbp1 vbpt vbpt bpm vdd pmos_lvt l=21n nfin=2 $ diode for the pmos tails
Mbp2 bpm vbpt vdd vdd pmos_lvt l=21n nfin=2 $ stacked like the tails

* sink and source
* The sinks are stacks of eight on vbcp (a 2 x 8 diode): 32 fins carry
* Icp with sixteen times the diode's area for matching.
Msn1 sn vbcp sn1 vss nmos_lvt l=21n nfin=32 $ base sink, Icp; the trim adds 0 to 63 Icp/128
Msn2 sn1 vbcp sn2 vss nmos_lvt l=21n nfin=32
Msn3 sn2 vbcp sn3 vss nmos_lvt l=21n nfin=32
Msn4 sn3 vbcp sn4 vss nmos_lvt l=21n nfin=32
Msn5 sn4 vbcp sn5 vss nmos_lvt l=21n nfin=32
Msn6 sn5 vbcp sn6 vss nmos_lvt l=21n nfin=32
Msn7 sn6 vbcp sn7 vss nmos_lvt l=21n nfin=32
Msn8 sn7 vbcp vss vss nmos_lvt l=21n nfin=32
Msp1 sp vbp sp1 vdd pmos_lvt l=21n nfin=96 $ four alike devices, 384 fins: 4 % sigma against Mrp
Msp2 sp1 vbp sp2 vdd pmos_lvt l=21n nfin=96 $ alike, so no one device sets the current; 55 uA at ss_hot, vdd - 0.15 V
Msp3 sp2 vbp sp3 vdd pmos_lvt l=21n nfin=96
Msp4 sp3 vbp vdd vdd pmos_lvt l=21n nfin=96

* sink trim, binary legs of Icp/128 to Icp/4 on the sink for codes above the
* middle and on the replica sink for codes below it, 0.78 % of Icp a code.
* Legs on the replica raise the source through the servo. Near the middle
* code only the small legs switch, so the large legs' mismatch never sets
* the step there. A fin is the least width, so the two finest legs are
* 1-fin stacks of 32 and 16 instead of eight.
Mw0 sn trim0 w0 vss nmos_lvt l=21n nfin=2 $ static switch, minimum size
Mw0s1 w0 vbcp w0s1 vss nmos_lvt l=21n nfin=1 $ Icp/128: a 1-fin stack of 32, a quarter of the 8-stack's current
Mw0s2 w0s1 vbcp w0s2 vss nmos_lvt l=21n nfin=1
Mw0s3 w0s2 vbcp w0s3 vss nmos_lvt l=21n nfin=1
Mw0s4 w0s3 vbcp w0s4 vss nmos_lvt l=21n nfin=1
Mw0s5 w0s4 vbcp w0s5 vss nmos_lvt l=21n nfin=1
Mw0s6 w0s5 vbcp w0s6 vss nmos_lvt l=21n nfin=1
Mw0s7 w0s6 vbcp w0s7 vss nmos_lvt l=21n nfin=1
Mw0s8 w0s7 vbcp w0s8 vss nmos_lvt l=21n nfin=1
Mw0s9 w0s8 vbcp w0s9 vss nmos_lvt l=21n nfin=1
Mw0s10 w0s9 vbcp w0s10 vss nmos_lvt l=21n nfin=1
Mw0s11 w0s10 vbcp w0s11 vss nmos_lvt l=21n nfin=1
Mw0s12 w0s11 vbcp w0s12 vss nmos_lvt l=21n nfin=1
Mw0s13 w0s12 vbcp w0s13 vss nmos_lvt l=21n nfin=1
Mw0s14 w0s13 vbcp w0s14 vss nmos_lvt l=21n nfin=1
Mw0s15 w0s14 vbcp w0s15 vss nmos_lvt l=21n nfin=1
Mw0s16 w0s15 vbcp w0s16 vss nmos_lvt l=21n nfin=1
Mw0s17 w0s16 vbcp w0s17 vss nmos_lvt l=21n nfin=1
Mw0s18 w0s17 vbcp w0s18 vss nmos_lvt l=21n nfin=1
Mw0s19 w0s18 vbcp w0s19 vss nmos_lvt l=21n nfin=1
Mw0s20 w0s19 vbcp w0s20 vss nmos_lvt l=21n nfin=1
Mw0s21 w0s20 vbcp w0s21 vss nmos_lvt l=21n nfin=1
Mw0s22 w0s21 vbcp w0s22 vss nmos_lvt l=21n nfin=1
Mw0s23 w0s22 vbcp w0s23 vss nmos_lvt l=21n nfin=1
Mw0s24 w0s23 vbcp w0s24 vss nmos_lvt l=21n nfin=1
Mw0s25 w0s24 vbcp w0s25 vss nmos_lvt l=21n nfin=1
Mw0s26 w0s25 vbcp w0s26 vss nmos_lvt l=21n nfin=1
Mw0s27 w0s26 vbcp w0s27 vss nmos_lvt l=21n nfin=1
Mw0s28 w0s27 vbcp w0s28 vss nmos_lvt l=21n nfin=1
Mw0s29 w0s28 vbcp w0s29 vss nmos_lvt l=21n nfin=1
Mw0s30 w0s29 vbcp w0s30 vss nmos_lvt l=21n nfin=1
Mw0s31 w0s30 vbcp w0s31 vss nmos_lvt l=21n nfin=1
Mw0s32 w0s31 vbcp vss vss nmos_lvt l=21n nfin=1
Mw1 sn trim1 w1 vss nmos_lvt l=21n nfin=2 $ static switch, minimum size
Mw1s1 w1 vbcp w1s1 vss nmos_lvt l=21n nfin=1 $ Icp/64: a 1-fin stack of 16
Mw1s2 w1s1 vbcp w1s2 vss nmos_lvt l=21n nfin=1
Mw1s3 w1s2 vbcp w1s3 vss nmos_lvt l=21n nfin=1
Mw1s4 w1s3 vbcp w1s4 vss nmos_lvt l=21n nfin=1
Mw1s5 w1s4 vbcp w1s5 vss nmos_lvt l=21n nfin=1
Mw1s6 w1s5 vbcp w1s6 vss nmos_lvt l=21n nfin=1
Mw1s7 w1s6 vbcp w1s7 vss nmos_lvt l=21n nfin=1
Mw1s8 w1s7 vbcp w1s8 vss nmos_lvt l=21n nfin=1
Mw1s9 w1s8 vbcp w1s9 vss nmos_lvt l=21n nfin=1
Mw1s10 w1s9 vbcp w1s10 vss nmos_lvt l=21n nfin=1
Mw1s11 w1s10 vbcp w1s11 vss nmos_lvt l=21n nfin=1
Mw1s12 w1s11 vbcp w1s12 vss nmos_lvt l=21n nfin=1
Mw1s13 w1s12 vbcp w1s13 vss nmos_lvt l=21n nfin=1
Mw1s14 w1s13 vbcp w1s14 vss nmos_lvt l=21n nfin=1
Mw1s15 w1s14 vbcp w1s15 vss nmos_lvt l=21n nfin=1
Mw1s16 w1s15 vbcp vss vss nmos_lvt l=21n nfin=1
Mw2 sn trim2 w2 vss nmos_lvt l=21n nfin=2 $ static switch, small drop at Icp/32
Mw2s1 w2 vbcp w2s1 vss nmos_lvt l=21n nfin=1 $ Icp/32
Mw2s2 w2s1 vbcp w2s2 vss nmos_lvt l=21n nfin=1
Mw2s3 w2s2 vbcp w2s3 vss nmos_lvt l=21n nfin=1
Mw2s4 w2s3 vbcp w2s4 vss nmos_lvt l=21n nfin=1
Mw2s5 w2s4 vbcp w2s5 vss nmos_lvt l=21n nfin=1
Mw2s6 w2s5 vbcp w2s6 vss nmos_lvt l=21n nfin=1
Mw2s7 w2s6 vbcp w2s7 vss nmos_lvt l=21n nfin=1
Mw2s8 w2s7 vbcp vss vss nmos_lvt l=21n nfin=1
Mw3 sn trim3 w3 vss nmos_lvt l=21n nfin=4 $ static switch, same drop
Mw3s1 w3 vbcp w3s1 vss nmos_lvt l=21n nfin=2 $ Icp/16
Mw3s2 w3s1 vbcp w3s2 vss nmos_lvt l=21n nfin=2
Mw3s3 w3s2 vbcp w3s3 vss nmos_lvt l=21n nfin=2
Mw3s4 w3s3 vbcp w3s4 vss nmos_lvt l=21n nfin=2
Mw3s5 w3s4 vbcp w3s5 vss nmos_lvt l=21n nfin=2
Mw3s6 w3s5 vbcp w3s6 vss nmos_lvt l=21n nfin=2
Mw3s7 w3s6 vbcp w3s7 vss nmos_lvt l=21n nfin=2
Mw3s8 w3s7 vbcp vss vss nmos_lvt l=21n nfin=2
Mw4 sn trim4 w4 vss nmos_lvt l=21n nfin=8 $ static switch, same drop
Mw4s1 w4 vbcp w4s1 vss nmos_lvt l=21n nfin=4 $ Icp/8
Mw4s2 w4s1 vbcp w4s2 vss nmos_lvt l=21n nfin=4
Mw4s3 w4s2 vbcp w4s3 vss nmos_lvt l=21n nfin=4
Mw4s4 w4s3 vbcp w4s4 vss nmos_lvt l=21n nfin=4
Mw4s5 w4s4 vbcp w4s5 vss nmos_lvt l=21n nfin=4
Mw4s6 w4s5 vbcp w4s6 vss nmos_lvt l=21n nfin=4
Mw4s7 w4s6 vbcp w4s7 vss nmos_lvt l=21n nfin=4
Mw4s8 w4s7 vbcp vss vss nmos_lvt l=21n nfin=4
Mw5 sn trim5 w5 vss nmos_lvt l=21n nfin=16 $ static switch, 15 mV at Icp/4 of 60 uA, so the leg keeps its headroom
Mw5s1 w5 vbcp w5s1 vss nmos_lvt l=21n nfin=8 $ Icp/4
Mw5s2 w5s1 vbcp w5s2 vss nmos_lvt l=21n nfin=8
Mw5s3 w5s2 vbcp w5s3 vss nmos_lvt l=21n nfin=8
Mw5s4 w5s3 vbcp w5s4 vss nmos_lvt l=21n nfin=8
Mw5s5 w5s4 vbcp w5s5 vss nmos_lvt l=21n nfin=8
Mw5s6 w5s5 vbcp w5s6 vss nmos_lvt l=21n nfin=8
Mw5s7 w5s6 vbcp w5s7 vss nmos_lvt l=21n nfin=8
Mw5s8 w5s7 vbcp vss vss nmos_lvt l=21n nfin=8

* steering switches
Mup vctrl ub sp vdd pmos_lvt l=21n nfin=10 $ small drop at 60 uA, so the triode source surges little
Mud dump ua sp vdd pmos_lvt l=21n nfin=8 $ 0.8 of Mup, balances its turn-off kick at low current
Mdn vctrl da sn vss nmos_lvt l=21n nfin=5 $ half of Mup, the nmos has more gate drive
Mdd dump db sn vss nmos_lvt l=21n nfin=4 $ 0.8 of Mdn, as on the up side

* replica branch
Mrp1 rp vbp rp1 vdd pmos_lvt l=21n nfin=96 $ copy of the source stack
Mrp2 rp1 vbp rp2 vdd pmos_lvt l=21n nfin=96
Mrp3 rp2 vbp rp3 vdd pmos_lvt l=21n nfin=96
Mrp4 rp3 vbp vdd vdd pmos_lvt l=21n nfin=96
Mrsp rep vss rp vdd pmos_lvt l=21n nfin=10 $ always-on copy of Mup
Mrsn rep vdd rn vss nmos_lvt l=21n nfin=5 $ always-on copy of Mdn
Mrn1 rn vbcp rn1 vss nmos_lvt l=21n nfin=32 $ copy of the base sink; the trim adds 0 to 63 Icp/128
Mrn2 rn1 vbcp rn2 vss nmos_lvt l=21n nfin=32
Mrn3 rn2 vbcp rn3 vss nmos_lvt l=21n nfin=32
Mrn4 rn3 vbcp rn4 vss nmos_lvt l=21n nfin=32
Mrn5 rn4 vbcp rn5 vss nmos_lvt l=21n nfin=32
Mrn6 rn5 vbcp rn6 vss nmos_lvt l=21n nfin=32
Mrn7 rn6 vbcp rn7 vss nmos_lvt l=21n nfin=32
Mrn8 rn7 vbcp vss vss nmos_lvt l=21n nfin=32

* replica trim, the sink's legs on the replica sink
Mv0 rn trimr0 v0 vss nmos_lvt l=21n nfin=2 $ copy of the sink leg's switch
Mv0s1 v0 vbcp v0s1 vss nmos_lvt l=21n nfin=1 $ copy of the sink leg
Mv0s2 v0s1 vbcp v0s2 vss nmos_lvt l=21n nfin=1
Mv0s3 v0s2 vbcp v0s3 vss nmos_lvt l=21n nfin=1
Mv0s4 v0s3 vbcp v0s4 vss nmos_lvt l=21n nfin=1
Mv0s5 v0s4 vbcp v0s5 vss nmos_lvt l=21n nfin=1
Mv0s6 v0s5 vbcp v0s6 vss nmos_lvt l=21n nfin=1
Mv0s7 v0s6 vbcp v0s7 vss nmos_lvt l=21n nfin=1
Mv0s8 v0s7 vbcp v0s8 vss nmos_lvt l=21n nfin=1
Mv0s9 v0s8 vbcp v0s9 vss nmos_lvt l=21n nfin=1
Mv0s10 v0s9 vbcp v0s10 vss nmos_lvt l=21n nfin=1
Mv0s11 v0s10 vbcp v0s11 vss nmos_lvt l=21n nfin=1
Mv0s12 v0s11 vbcp v0s12 vss nmos_lvt l=21n nfin=1
Mv0s13 v0s12 vbcp v0s13 vss nmos_lvt l=21n nfin=1
Mv0s14 v0s13 vbcp v0s14 vss nmos_lvt l=21n nfin=1
Mv0s15 v0s14 vbcp v0s15 vss nmos_lvt l=21n nfin=1
Mv0s16 v0s15 vbcp v0s16 vss nmos_lvt l=21n nfin=1
Mv0s17 v0s16 vbcp v0s17 vss nmos_lvt l=21n nfin=1
Mv0s18 v0s17 vbcp v0s18 vss nmos_lvt l=21n nfin=1
Mv0s19 v0s18 vbcp v0s19 vss nmos_lvt l=21n nfin=1
Mv0s20 v0s19 vbcp v0s20 vss nmos_lvt l=21n nfin=1
Mv0s21 v0s20 vbcp v0s21 vss nmos_lvt l=21n nfin=1
Mv0s22 v0s21 vbcp v0s22 vss nmos_lvt l=21n nfin=1
Mv0s23 v0s22 vbcp v0s23 vss nmos_lvt l=21n nfin=1
Mv0s24 v0s23 vbcp v0s24 vss nmos_lvt l=21n nfin=1
Mv0s25 v0s24 vbcp v0s25 vss nmos_lvt l=21n nfin=1
Mv0s26 v0s25 vbcp v0s26 vss nmos_lvt l=21n nfin=1
Mv0s27 v0s26 vbcp v0s27 vss nmos_lvt l=21n nfin=1
Mv0s28 v0s27 vbcp v0s28 vss nmos_lvt l=21n nfin=1
Mv0s29 v0s28 vbcp v0s29 vss nmos_lvt l=21n nfin=1
Mv0s30 v0s29 vbcp v0s30 vss nmos_lvt l=21n nfin=1
Mv0s31 v0s30 vbcp v0s31 vss nmos_lvt l=21n nfin=1
Mv0s32 v0s31 vbcp vss vss nmos_lvt l=21n nfin=1
Mv1 rn trimr1 v1 vss nmos_lvt l=21n nfin=2 $ copy of the sink leg's switch
Mv1s1 v1 vbcp v1s1 vss nmos_lvt l=21n nfin=1 $ copy of the sink leg
Mv1s2 v1s1 vbcp v1s2 vss nmos_lvt l=21n nfin=1
Mv1s3 v1s2 vbcp v1s3 vss nmos_lvt l=21n nfin=1
Mv1s4 v1s3 vbcp v1s4 vss nmos_lvt l=21n nfin=1
Mv1s5 v1s4 vbcp v1s5 vss nmos_lvt l=21n nfin=1
Mv1s6 v1s5 vbcp v1s6 vss nmos_lvt l=21n nfin=1
Mv1s7 v1s6 vbcp v1s7 vss nmos_lvt l=21n nfin=1
Mv1s8 v1s7 vbcp v1s8 vss nmos_lvt l=21n nfin=1
Mv1s9 v1s8 vbcp v1s9 vss nmos_lvt l=21n nfin=1
Mv1s10 v1s9 vbcp v1s10 vss nmos_lvt l=21n nfin=1
Mv1s11 v1s10 vbcp v1s11 vss nmos_lvt l=21n nfin=1
Mv1s12 v1s11 vbcp v1s12 vss nmos_lvt l=21n nfin=1
Mv1s13 v1s12 vbcp v1s13 vss nmos_lvt l=21n nfin=1
Mv1s14 v1s13 vbcp v1s14 vss nmos_lvt l=21n nfin=1
Mv1s15 v1s14 vbcp v1s15 vss nmos_lvt l=21n nfin=1
Mv1s16 v1s15 vbcp vss vss nmos_lvt l=21n nfin=1
Mv2 rn trimr2 v2 vss nmos_lvt l=21n nfin=2 $ copy of the sink leg's switch
Mv2s1 v2 vbcp v2s1 vss nmos_lvt l=21n nfin=1 $ copy of the sink leg
Mv2s2 v2s1 vbcp v2s2 vss nmos_lvt l=21n nfin=1
Mv2s3 v2s2 vbcp v2s3 vss nmos_lvt l=21n nfin=1
Mv2s4 v2s3 vbcp v2s4 vss nmos_lvt l=21n nfin=1
Mv2s5 v2s4 vbcp v2s5 vss nmos_lvt l=21n nfin=1
Mv2s6 v2s5 vbcp v2s6 vss nmos_lvt l=21n nfin=1
Mv2s7 v2s6 vbcp v2s7 vss nmos_lvt l=21n nfin=1
Mv2s8 v2s7 vbcp vss vss nmos_lvt l=21n nfin=1
Mv3 rn trimr3 v3 vss nmos_lvt l=21n nfin=4 $ copy of the sink leg's switch
Mv3s1 v3 vbcp v3s1 vss nmos_lvt l=21n nfin=2 $ copy of the sink leg
Mv3s2 v3s1 vbcp v3s2 vss nmos_lvt l=21n nfin=2
Mv3s3 v3s2 vbcp v3s3 vss nmos_lvt l=21n nfin=2
Mv3s4 v3s3 vbcp v3s4 vss nmos_lvt l=21n nfin=2
Mv3s5 v3s4 vbcp v3s5 vss nmos_lvt l=21n nfin=2
Mv3s6 v3s5 vbcp v3s6 vss nmos_lvt l=21n nfin=2
Mv3s7 v3s6 vbcp v3s7 vss nmos_lvt l=21n nfin=2
Mv3s8 v3s7 vbcp vss vss nmos_lvt l=21n nfin=2
Mv4 rn trimr4 v4 vss nmos_lvt l=21n nfin=8 $ copy of the sink leg's switch
Mv4s1 v4 vbcp v4s1 vss nmos_lvt l=21n nfin=4 $ copy of the sink leg
Mv4s2 v4s1 vbcp v4s2 vss nmos_lvt l=21n nfin=4
Mv4s3 v4s2 vbcp v4s3 vss nmos_lvt l=21n nfin=4
Mv4s4 v4s3 vbcp v4s4 vss nmos_lvt l=21n nfin=4
Mv4s5 v4s4 vbcp v4s5 vss nmos_lvt l=21n nfin=4
Mv4s6 v4s5 vbcp v4s6 vss nmos_lvt l=21n nfin=4
Mv4s7 v4s6 vbcp v4s7 vss nmos_lvt l=21n nfin=4
Mv4s8 v4s7 vbcp vss vss nmos_lvt l=21n nfin=4
Mv5 rn trimr5 v5 vss nmos_lvt l=21n nfin=16 $ copy of the sink leg's switch
Mv5s1 v5 vbcp v5s1 vss nmos_lvt l=21n nfin=8 $ copy of the sink leg
Mv5s2 v5s1 vbcp v5s2 vss nmos_lvt l=21n nfin=8
Mv5s3 v5s2 vbcp v5s3 vss nmos_lvt l=21n nfin=8
Mv5s4 v5s3 vbcp v5s4 vss nmos_lvt l=21n nfin=8
Mv5s5 v5s4 vbcp v5s5 vss nmos_lvt l=21n nfin=8
Mv5s6 v5s5 vbcp v5s6 vss nmos_lvt l=21n nfin=8
Mv5s7 v5s6 vbcp v5s7 vss nmos_lvt l=21n nfin=8
Mv5s8 v5s7 vbcp vss vss nmos_lvt l=21n nfin=8

* replica servo and dump follower
Xrep vdd vss vctrl rep vbp vbcp vbpt dll_cp_servo
Xbuf vdd vss dump vctrl dump vbcp vbpt dll_cp_follower

* The servo is compensated across the replica source (Miller from vbp to
* rep), because the replica stage adds up to 40 dB of loop gain.
Cc vbp vdd {100f*cspread}
Cm vbp rep {100f*cspread}
Cd dump vss {100f*cspread}

C1 enb vss {cwire}
C2 ub_p vss {cwire}
C3 ub vss {cwire}
C4 ub_n vss {cwire}
C5 ua vss {cwire}
C6 ua_1 vss {cwire}
C7 ua_2 vss {cwire}
C8 xb_p vss {cwire}
C9 xb vss {cwire}
C10 xb_n vss {cwire}
C11 xa vss {cwire}
C12 xa_1 vss {cwire}
C13 xa_2 vss {cwire}
C14 da vss {cwire}
C15 db vss {cwire}
C16 vbpt vss {cwire}
C17 bnm vss {cwire}
C18 bpm vss {cwire}
C19 sn vss {cwire}
C21 sp vss {cwire}
C22 vbp vss {cwire}
C23 dump vss {cwire}
C24 rp vss {cwire}
C25 rep vss {cwire}
C26 rn vss {cwire}
Cs1 sp1 vss {cwire}
Cs2 rp1 vss {cwire}
Cs3 sp2 vss {cwire}
Cs4 rp2 vss {cwire}
Cs5 sp3 vss {cwire}
Cs6 rp3 vss {cwire}
Ct1 sn1 vss {cwire}
Ct2 sn2 vss {cwire}
Ct3 sn3 vss {cwire}
Ct4 sn4 vss {cwire}
Ct5 sn5 vss {cwire}
Ct6 sn6 vss {cwire}
Ct7 sn7 vss {cwire}
Ct8 rn1 vss {cwire}
Ct9 rn2 vss {cwire}
Ct10 rn3 vss {cwire}
Ct11 rn4 vss {cwire}
Ct12 rn5 vss {cwire}
Ct13 rn6 vss {cwire}
Ct14 rn7 vss {cwire}
Ct15 w0 vss {cwire}
Ct16 w0s1 vss {cwire}
Ct17 w0s2 vss {cwire}
Ct18 w0s3 vss {cwire}
Ct19 w0s4 vss {cwire}
Ct20 w0s5 vss {cwire}
Ct21 w0s6 vss {cwire}
Ct22 w0s7 vss {cwire}
Ct23 w0s8 vss {cwire}
Ct24 w0s9 vss {cwire}
Ct25 w0s10 vss {cwire}
Ct26 w0s11 vss {cwire}
Ct27 w0s12 vss {cwire}
Ct28 w0s13 vss {cwire}
Ct29 w0s14 vss {cwire}
Ct30 w0s15 vss {cwire}
Ct31 w0s16 vss {cwire}
Ct32 w0s17 vss {cwire}
Ct33 w0s18 vss {cwire}
Ct34 w0s19 vss {cwire}
Ct35 w0s20 vss {cwire}
Ct36 w0s21 vss {cwire}
Ct37 w0s22 vss {cwire}
Ct38 w0s23 vss {cwire}
Ct39 w0s24 vss {cwire}
Ct40 w0s25 vss {cwire}
Ct41 w0s26 vss {cwire}
Ct42 w0s27 vss {cwire}
Ct43 w0s28 vss {cwire}
Ct44 w0s29 vss {cwire}
Ct45 w0s30 vss {cwire}
Ct46 w0s31 vss {cwire}
Ct47 w1 vss {cwire}
Ct48 w1s1 vss {cwire}
Ct49 w1s2 vss {cwire}
Ct50 w1s3 vss {cwire}
Ct51 w1s4 vss {cwire}
Ct52 w1s5 vss {cwire}
Ct53 w1s6 vss {cwire}
Ct54 w1s7 vss {cwire}
Ct55 w1s8 vss {cwire}
Ct56 w1s9 vss {cwire}
Ct57 w1s10 vss {cwire}
Ct58 w1s11 vss {cwire}
Ct59 w1s12 vss {cwire}
Ct60 w1s13 vss {cwire}
Ct61 w1s14 vss {cwire}
Ct62 w1s15 vss {cwire}
Ct63 w2 vss {cwire}
Ct64 w2s1 vss {cwire}
Ct65 w2s2 vss {cwire}
Ct66 w2s3 vss {cwire}
Ct67 w2s4 vss {cwire}
Ct68 w2s5 vss {cwire}
Ct69 w2s6 vss {cwire}
Ct70 w2s7 vss {cwire}
Ct71 w3 vss {cwire}
Ct72 w3s1 vss {cwire}
Ct73 w3s2 vss {cwire}
Ct74 w3s3 vss {cwire}
Ct75 w3s4 vss {cwire}
Ct76 w3s5 vss {cwire}
Ct77 w3s6 vss {cwire}
Ct78 w3s7 vss {cwire}
Ct79 w4 vss {cwire}
Ct80 w4s1 vss {cwire}
Ct81 w4s2 vss {cwire}
Ct82 w4s3 vss {cwire}
Ct83 w4s4 vss {cwire}
Ct84 w4s5 vss {cwire}
Ct85 w4s6 vss {cwire}
Ct86 w4s7 vss {cwire}
Ct87 w5 vss {cwire}
Ct88 w5s1 vss {cwire}
Ct89 w5s2 vss {cwire}
Ct90 w5s3 vss {cwire}
Ct91 w5s4 vss {cwire}
Ct92 w5s5 vss {cwire}
Ct93 w5s6 vss {cwire}
Ct94 w5s7 vss {cwire}
Ct95 v0 vss {cwire}
Ct96 v0s1 vss {cwire}
Ct97 v0s2 vss {cwire}
Ct98 v0s3 vss {cwire}
Ct99 v0s4 vss {cwire}
Ct100 v0s5 vss {cwire}
Ct101 v0s6 vss {cwire}
Ct102 v0s7 vss {cwire}
Ct103 v0s8 vss {cwire}
Ct104 v0s9 vss {cwire}
Ct105 v0s10 vss {cwire}
Ct106 v0s11 vss {cwire}
Ct107 v0s12 vss {cwire}
Ct108 v0s13 vss {cwire}
Ct109 v0s14 vss {cwire}
Ct110 v0s15 vss {cwire}
Ct111 v0s16 vss {cwire}
Ct112 v0s17 vss {cwire}
Ct113 v0s18 vss {cwire}
Ct114 v0s19 vss {cwire}
Ct115 v0s20 vss {cwire}
Ct116 v0s21 vss {cwire}
Ct117 v0s22 vss {cwire}
Ct118 v0s23 vss {cwire}
Ct119 v0s24 vss {cwire}
Ct120 v0s25 vss {cwire}
Ct121 v0s26 vss {cwire}
Ct122 v0s27 vss {cwire}
Ct123 v0s28 vss {cwire}
Ct124 v0s29 vss {cwire}
Ct125 v0s30 vss {cwire}
Ct126 v0s31 vss {cwire}
Ct127 v1 vss {cwire}
Ct128 v1s1 vss {cwire}
Ct129 v1s2 vss {cwire}
Ct130 v1s3 vss {cwire}
Ct131 v1s4 vss {cwire}
Ct132 v1s5 vss {cwire}
Ct133 v1s6 vss {cwire}
Ct134 v1s7 vss {cwire}
Ct135 v1s8 vss {cwire}
Ct136 v1s9 vss {cwire}
Ct137 v1s10 vss {cwire}
Ct138 v1s11 vss {cwire}
Ct139 v1s12 vss {cwire}
Ct140 v1s13 vss {cwire}
Ct141 v1s14 vss {cwire}
Ct142 v1s15 vss {cwire}
Ct143 v2 vss {cwire}
Ct144 v2s1 vss {cwire}
Ct145 v2s2 vss {cwire}
Ct146 v2s3 vss {cwire}
Ct147 v2s4 vss {cwire}
Ct148 v2s5 vss {cwire}
Ct149 v2s6 vss {cwire}
Ct150 v2s7 vss {cwire}
Ct151 v3 vss {cwire}
Ct152 v3s1 vss {cwire}
Ct153 v3s2 vss {cwire}
Ct154 v3s3 vss {cwire}
Ct155 v3s4 vss {cwire}
Ct156 v3s5 vss {cwire}
Ct157 v3s6 vss {cwire}
Ct158 v3s7 vss {cwire}
Ct159 v4 vss {cwire}
Ct160 v4s1 vss {cwire}
Ct161 v4s2 vss {cwire}
Ct162 v4s3 vss {cwire}
Ct163 v4s4 vss {cwire}
Ct164 v4s5 vss {cwire}
Ct165 v4s6 vss {cwire}
Ct166 v4s7 vss {cwire}
Ct167 v5 vss {cwire}
Ct168 v5s1 vss {cwire}
Ct169 v5s2 vss {cwire}
Ct170 v5s3 vss {cwire}
Ct171 v5s4 vss {cwire}
Ct172 v5s5 vss {cwire}
Ct173 v5s6 vss {cwire}
Ct174 v5s7 vss {cwire}
.ends
