* A made-up extraction for tests/test_netcaps.py: two pairs (o1, xsc_b1), a bias pair that is
* not one (vbp, vbn), a device line, and capacitors in plain and suffixed units.
.subckt cell vdd vss o1p o1n vbp vbn
X0 o1p vbn vss vss sg13_lv_nmos w=2u l=0.4u ad=1p as=1p pd=4u ps=4u
C0 o1p vss 100e-15
C1 o1n vss 95f
C2 o1p o1n 10f
C3 xsc_b1p vss 40e-15
C4 xsc_b1n vss 40e-15
C5 xsc_b1p o1p 2e-15
C6 xsc_b1n o1n 2e-15
C7 vbp vss 30f
C8 vbn vss 5f
C9 vbn vbn 1f
.ends
