* TRANSFORMER
.subckt transformer prim sec_p sec_ct sec_n
* each series resistor gives its winding Q = 8 at 2.44 GHz
lprim prim nprim 1.03n
rprim nprim 0 1.97
lsec_p sec_p nsec_p 4.5n
rsec_p nsec_p sec_ct 8.62
lsec_n sec_ct nsec_n 4.5n
rsec_n nsec_n sec_n 8.62

* COUPLING
* dots at prim, sec_p and sec_ct, so sec_p follows prim and sec_n is inverted
kprim_p lprim lsec_p 0.8
kprim_n lprim lsec_n 0.8
ksec lsec_p lsec_n 0.55
.ends transformer
