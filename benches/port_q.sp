* port Q of the transformer and inductor models at 2.44 GHz
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice

* PRIMARY, SECONDARY OPEN
iprim 0 prim_a dc 0 ac 1
xprim prim_a sec_p_a tap_a ct_a sec_n_a transformer
rfloat_a ct_a 0 1g

* SECONDARY DIFFERENTIALLY, PRIMARY OPEN
isec sec_n_b sec_p_b dc 0 ac 1
xsec prim_b sec_p_b tap_b ct_b sec_n_b transformer
rfloat_b ct_b 0 1g

* LNA LOAD AND DEGENERATION DIFFERENTIALLY
iload load_b load_a dc 0 ac 1
xload load_ct load_a load_b lna_load
rfloat_load load_ct 0 1g
ideg deg_b deg_a dc 0 ac 1
xdeg deg_ct deg_a deg_b lna_deg
rfloat_deg deg_ct 0 1g

.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let z_primary = v(prim_a)
let z_secondary = v(sec_p_b) - v(sec_n_b)
let z_load = v(load_a) - v(load_b)
let z_deg = v(deg_a) - v(deg_b)
let q_primary = imag(z_primary)/real(z_primary)
let q_secondary = imag(z_secondary)/real(z_secondary)
let q_lna_load = imag(z_load)/real(z_load)
let q_lna_deg = imag(z_deg)/real(z_deg)
echo "q_primary = $&q_primary"
echo "q_secondary = $&q_secondary"
echo "q_lna_load = $&q_lna_load"
echo "q_lna_deg = $&q_lna_deg"
.endc
.end
