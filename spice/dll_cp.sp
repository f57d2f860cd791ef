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

* x loads, cross-coupled for twice the gain
Mx1 x1 x1 vdd vdd pmos_lvt l=21n nfin=2 $ diode twice the cross device
Mx2 x2 x2 vdd vdd pmos_lvt l=21n nfin=2 $ matches Mx1
Mk1 x1 x2 vdd vdd pmos_lvt l=21n nfin=1 $ half of Mx2, stays well clear of latching
Mk2 x2 x1 vdd vdd pmos_lvt l=21n nfin=1 $ matches Mk1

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
Mtn1 tn vbn tnm vss nmos_lvt l=21n nfin=1 $ Icp/8 from the 2x8 bias stack
Mtn2 tnm vbn vss vss nmos_lvt l=21n nfin=1 $ stacked to match it
Mtp1 tp vbpt tpm vdd pmos_lvt l=21n nfin=1 $ half the 2x2 pmos bias diode, Icp/8
Mtp2 tpm vbpt vdd vdd pmos_lvt l=21n nfin=1 $ stacked to match it

* complementary input pairs
Mna x1 a tn vss nmos_lvt l=21n nfin=8 $ weak inversion, same as the servo
Mnb x2 b tn vss nmos_lvt l=21n nfin=8 $ matches Mna
Mpa y1 a tp vdd pmos_lvt l=21n nfin=8 $ takes over below about 0.3 V
Mpb y2 b tp vdd pmos_lvt l=21n nfin=8 $ matches Mpa

* fold the pmos pair onto the x loads
My1 y1 y1 vss vss nmos_lvt l=21n nfin=2 $ low-gain diode, keeps the fold fast
My2 y2 y2 vss vss nmos_lvt l=21n nfin=2 $ matches My1
Mfy1 x2 y1 vss vss nmos_lvt l=21n nfin=2 $ 1:1 copy of My1
Mfy2 x1 y2 vss vss nmos_lvt l=21n nfin=2 $ 1:1 copy of My2

* x loads, cross-coupled for five times the gain
Mx1 x1 x1 vdd vdd pmos_lvt l=21n nfin=5 $ diode, cross ratio 0.8
Mx2 x2 x2 vdd vdd pmos_lvt l=21n nfin=5 $ matches Mx1
Mk1 x1 x2 vdd vdd pmos_lvt l=21n nfin=4 $ 0.8 of Mx2 cuts the follower offset
Mk2 x2 x1 vdd vdd pmos_lvt l=21n nfin=4 $ matches Mk1

* push-pull second stage
Mts1 ts vbn tsm vss nmos_lvt l=21n nfin=1 $ Icp/8
Mts2 tsm vbn vss vss nmos_lvt l=21n nfin=1 $ stacked to match the bias
Msa p1 x1 ts vss nmos_lvt l=21n nfin=4 $ gm for the second stage
Msb p2 x2 ts vss nmos_lvt l=21n nfin=4 $ matches Msa
Mp1a p1 p1 p1m vdd pmos_lvt l=21n nfin=4 $ mirror diode, same ratio as the outputs
Mp1b p1m p1 vdd vdd pmos_lvt l=21n nfin=4 $ stacked with Mp1a
Mp2a p2 p2 p2m vdd pmos_lvt l=21n nfin=4 $ matches Mp1a
Mp2b p2m p2 vdd vdd pmos_lvt l=21n nfin=4 $ stacked with Mp2a
Mc2a n2 p2 c2m vdd pmos_lvt l=21n nfin=4 $ copy of p2 into the nmos diode
Mc2b c2m p2 vdd vdd pmos_lvt l=21n nfin=4 $ stacked with Mc2a
Mn2a n2 n2 n2m vss nmos_lvt l=21n nfin=4 $ mirror diode for the sink side
Mn2b n2m n2 vss vss nmos_lvt l=21n nfin=4 $ stacked with Mn2a
Moa1 out p1 om vdd pmos_lvt l=21n nfin=6 $ three 6-fin devices, same W/L as the diode
Moa2 om p1 om2 vdd pmos_lvt l=21n nfin=6 $ longer stack for less drain pull
Moa3 om2 p1 vdd vdd pmos_lvt l=21n nfin=6 $ third of the stack
Mob1 out n2 on vss nmos_lvt l=21n nfin=6 $ three 6-fin devices, same W/L as the diode
Mob2 on n2 on2 vss nmos_lvt l=21n nfin=6 $ longer stack for less drain pull
Mob3 on2 n2 vss vss nmos_lvt l=21n nfin=6 $ third of the stack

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

.subckt dll_cp vdd vss up upb dn dnb en vbcp vctrl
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
Msn1 sn vbcp snm vss nmos_lvt l=21n nfin=8 $ 1:1 copy of the 2x8 bias diode
Msn2 snm vbcp vss vss nmos_lvt l=21n nfin=8 $ lower half of the copy
Msp sp vbp vdd vdd pmos_lvt l=21n nfin=48 $ 60 uA at ss_hot with 0.15 V headroom

* steering switches
Mup vctrl ub sp vdd pmos_lvt l=21n nfin=10 $ small drop at 60 uA, so the triode source surges little
Mud dump ua sp vdd pmos_lvt l=21n nfin=8 $ 0.8 of Mup, balances its turn-off kick at low current
Mdn vctrl da sn vss nmos_lvt l=21n nfin=5 $ half of Mup, the nmos has more gate drive
Mdd dump db sn vss nmos_lvt l=21n nfin=4 $ 0.8 of Mdn, as on the up side

* replica branch
Mrp rp vbp vdd vdd pmos_lvt l=21n nfin=48 $ copy of Msp
Mrsp rep vss rp vdd pmos_lvt l=21n nfin=10 $ always-on copy of Mup
Mrsn rep vdd rn vss nmos_lvt l=21n nfin=5 $ always-on copy of Mdn
Mrn1 rn vbcp rnm vss nmos_lvt l=21n nfin=8 $ copy of Msn1
Mrn2 rnm vbcp vss vss nmos_lvt l=21n nfin=8 $ copy of Msn2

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
C20 snm vss {cwire}
C21 sp vss {cwire}
C22 vbp vss {cwire}
C23 dump vss {cwire}
C24 rp vss {cwire}
C25 rep vss {cwire}
C26 rn vss {cwire}
C27 rnm vss {cwire}
.ends
