* TRANSFORMER
* Planar balun on met5, crossunders on met4. The secondary has 6 turns, 10 um wide at
* 2 um spacing, 380 um outside, centre-tapped (3 turns a half, ports on the outer turn).
* The primary is one 30 um turn between the secondary's outer two turns, its hot end
* beside sec_p and its grounded end beside sec_n. Modified Wheeler gives 14.3 nH for the
* whole secondary (13.95 nH here) and 0.85 nH for the primary, about 1 nH with its leads.
* The sec_p half is tapped at a share tap of its turns from the centre tap, for the CD stage.
.subckt transformer prim sec_p tap sec_ct sec_n tap=0.25

* INDUCTANCE, LOSS AND COUPLING
* Each winding has Q = 8 at 2.44 GHz. The tapped half is two pieces coupled at k_piece,
* with inductance, loss and coupling to the other windings shared by turns.
.param l_prim=1.03n l_half=4.5n k_prim_sec=0.8 k_sec=0.55 k_piece=0.7
.param omega={2*3.14159265*2.44e9}
.param r_prim={omega*l_prim/8} r_half={omega*l_half/8}
.param scale={1/(1+2*k_piece*sqrt(tap*(1-tap)))}
.param l_outer={(1-tap)*scale*l_half} l_inner={tap*scale*l_half}
.param m_prim={k_prim_sec*sqrt(l_prim*l_half)} m_sec={k_sec*l_half}

lprim prim nprim {l_prim}
rprim nprim 0 {r_prim}
lsec_p sec_p nsec_p {l_outer}
rsec_p nsec_p tap {(1-tap)*r_half}
ltap tap ntap {l_inner}
rtap ntap sec_ct {tap*r_half}
lsec_n sec_ct nsec_n {l_half}
rsec_n nsec_n sec_n {r_half}

* dots at prim, sec_p and sec_ct, so sec_p follows prim and sec_n is inverted
kprim_p lprim lsec_p {(1-tap)*m_prim/sqrt(l_prim*l_outer)}
kprim_t lprim ltap {tap*m_prim/sqrt(l_prim*l_inner)}
kprim_n lprim lsec_n {k_prim_sec}
kpiece lsec_p ltap {k_piece}
ksec_p lsec_p lsec_n {(1-tap)*m_sec/sqrt(l_outer*l_half)}
ksec_t ltap lsec_n {tap*m_sec/sqrt(l_inner*l_half)}

* CAPACITANCE
* Kit figures for met5: 6.32 aF/um2 and 38.85 aF/um of edge to substrate, and
* 155 aF/(um + 0.5 um) beside another met5 edge.
.param turns=6 width=10u space=2u d_out=380u prim_width=30u
.param d_in={d_out - 2*(turns*width + (turns-1)*space) - 2*(prim_width + 2*space)}
.param len_sec={4*turns*(d_out + d_in)/2} len_prim={4*(d_out - 2*(width + space) - prim_width)}
.param c_side={155e-18/(1e6*space + 0.5)*1e6}
.param c_sub_sec={6.32e-6*len_sec*width + 38.85e-12*4*(d_out + d_in)}
.param c_sub_prim={6.32e-6*len_prim*prim_width}
.param c_ps={2*c_side*len_prim}
.param c_turns={c_side*4*(turns-1)*(d_out + d_in)/2/(turns*turns)}

* Primary to secondary: the primary's hot half faces the sec_p half and its cold half
* the sec_n half. Each face lands 3/4 at the nearer primary end. The outer secondary
* turn is the port end, the next one in lies 0.8 of the way from the centre tap.
cps_p prim sec_p {0.3375*c_ps}
cps_pt prim sec_ct {0.05*c_ps}
cps_n prim sec_n {0.1125*c_ps}
cgs_p sec_p 0 {0.1125*c_ps}
cgs_t sec_ct 0 {0.05*c_ps}
cgs_n sec_n 0 {0.3375*c_ps}

* each winding to substrate, split between the ends of each piece
csub_prim prim 0 {c_sub_prim/2}
csub_p sec_p 0 {(1-tap)*c_sub_sec/4}
csub_tap tap 0 {c_sub_sec/4}
csub_ct sec_ct 0 {(1+tap)*c_sub_sec/4}
csub_n sec_n 0 {c_sub_sec/4}

* turn to turn, as one equivalent across the secondary
cturns sec_p sec_n {c_turns}
.ends transformer
