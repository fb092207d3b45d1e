* A self-made test input: the biquad's switch and capacitor arrays (muntjac_sc1, muntjac_sc2) with
* the project's switch phases and capacitors of the ideal ratios, written as plain capacitors whose
* values the tests fill in ({c2} and the rest, in farads), and no wire loads. The project's own
* levels (spice/muntjac_int1.spice, muntjac_int2.spice, muntjac_biquad.spice) sit above them.
.subckt muntjac_sw a b en enb vdd vss
XMN a en b vss sg13_lv_nmos w=24u l=0.4u ng=8 m=1
XMP b enb a vdd sg13_lv_pmos w=64u l=0.2u ng=16 m=1
.ends muntjac_sw
.subckt muntjac_sc1 vdd vss vcm vsum vinp vinn o1p o1n o2p o2n xp xn p1 p1b p2 p2b p1e p2e
C2p l1p o1p {c2}
C3p xp b1p {c3}
Cinp b1p cinlp {cin}
Cdp b1p cdlp {cd}
C21p b1p c21lp {c21}
Cmp o1p cdlp {cm}
XMlxp l1p p2e xp vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
XMbvp b1p p2e vsum vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
XMlbp l1p p1e b1p vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
xcinvp vinp cinlp p2 p2b vdd vss muntjac_sw
xcincp vcm cinlp p1 p1b vdd vss muntjac_sw
xcdop o1n cdlp p2 p2b vdd vss muntjac_sw
xcdcp vcm cdlp p1 p1b vdd vss muntjac_sw
xc21op o2p c21lp p1 p1b vdd vss muntjac_sw
xc21cp vcm c21lp p2 p2b vdd vss muntjac_sw
C2n l1n o1n {c2}
C3n xn b1n {c3}
Cinn b1n cinln {cin}
Cdn b1n cdln {cd}
C21n b1n c21ln {c21}
Cmn o1n cdln {cm}
XMlxn l1n p2e xn vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
XMbvn b1n p2e vsum vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
XMlbn l1n p1e b1n vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
xcinvn vinn cinln p2 p2b vdd vss muntjac_sw
xcincn vcm cinln p1 p1b vdd vss muntjac_sw
xcdon o1p cdln p2 p2b vdd vss muntjac_sw
xcdcn vcm cdln p1 p1b vdd vss muntjac_sw
xc21on o2n c21ln p1 p1b vdd vss muntjac_sw
xc21cn vcm c21ln p2 p2b vdd vss muntjac_sw
.ends muntjac_sc1
.subckt muntjac_sc2 vdd vss vcm vsum o1p o1n o2p o2n xp xn p1 p1b p2 p2b p1e p2e
C2p l2p o2p {c2}
C3p xp b2p {c3}
C12p b2p c12lp {c12}
Cmp o2p c12lp {cm}
XMlxp l2p p1e xp vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
XMbvp b2p p1e vsum vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
XMlbp l2p p2e b2p vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
xc12op o1n c12lp p2 p2b vdd vss muntjac_sw
xc12cp vcm c12lp p1 p1b vdd vss muntjac_sw
C2n l2n o2n {c2}
C3n xn b2n {c3}
C12n b2n c12ln {c12}
Cmn o2n c12ln {cm}
XMlxn l2n p1e xn vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
XMbvn b2n p1e vsum vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
XMlbn l2n p2e b2n vss sg13_lv_nmos w=20u l=0.2u ng=4 m=1
xc12on o1p c12ln p2 p2b vdd vss muntjac_sw
xc12cn vcm c12ln p1 p1b vdd vss muntjac_sw
.ends muntjac_sc2
