* muntjac_int2: the low-pass integrator (INT2) of muntjac-biquad, the same finite-gain-insensitive,
* offset-compensated integrator as INT1 on the swapped phases (muntjac_sc2 holds the phase table).
*   phase 1 (p1e, p1): C2 straight across the OTA (the output carries its error), C3 stores the
*                      error; C21 (INT1) takes the output in this phase.
*   phase 2 (p2e, p2): C2 in series with C3 (the error cancels); C12 delivers INT1's phase-2 output.
* Ports: vdd vss vcm vsum vbp vbn; o1p o1n (INT1's output, through C12); o2p o2n (output);
*        p1 p1b p2 p2b p1e p2e.
.subckt muntjac_int2 vdd vss vcm vsum vbp vbn o1p o1n o2p o2n p1 p1b p2 p2b p1e p2e
Xsc vdd vss vcm vsum o1p o1n o2p o2n xp xn p1 p1b p2 p2b p1e p2e muntjac_sc2
Xota vdd vss xn xp o2p o2n vcmfb vbp vbn muntjac_ota
* Its CMFB refreshes in phase 2 and closes on the outputs in phase 1.
Xcm vdd vss o2p o2n vcmfb vcm vbn p2 p2b p1 p1b muntjac_cmfb
.ends muntjac_int2
