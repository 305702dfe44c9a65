* model block: offsets of one TIA and comparator, one mismatch draw
.include mismatch_header.spice
.include cells.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/sources.spice

* The model bench runs this deck once per seed, each with the run's own header with the kit's
* mismatch switched on, as a sample's header has it. A later .param would not reach the kit's
* own parameter lines, and setseed with reset or mc_source draws the same values again.

* SUPPLY AND CONTROLS
* bias on, LNA off, strobe low, comparator enabled
vdd vdd 0 {vdd}
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en 0 100
rcomp_en comp_en cenable 100
vcomp_en cenable 0 {vdd}
rstrobe strobe 0 100
vtest test 0 0

* CHANNEL PARTS
* Reference, bias, TIA and comparator as in the channel, with a test current of 1 uA per mV of
* v(test) into the TIA inputs. The DAC stays out: at mid-scale its mismatch moves the output
* about 0.7 mV sigma at gain one, small against the OTA's share with the LO running.
xref iref ref_source
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xtia bb_ip bb_in bb_p bb_n vcm ib_ota bias_en vdd 0 tia
xcomp bb_p bb_n strobe comp ib_comp comp_en vdd 0 comparator
gtest bb_in bb_ip test 0 1m

.control
set num_threads=1

* Two points 1 uA of test current apart give the preamp's own gain, so the input at which its
* outputs balance does not rest on a nominal gain.
dc vtest 0 1m 1m
let input = v(bb_ip) - v(bb_in)
let output = v(bb_p) - v(bb_n)
let preamp = v(xcomp.pre_a) - v(xcomp.pre_b)
let input_0 = input[0]
let output_0 = output[0]
let preamp_0 = preamp[0]
let input_1 = input[1]
let output_1 = output[1]
let preamp_1 = preamp[1]
echo "spread_point $&input_0 $&output_0 $&preamp_0"
echo "spread_point $&input_1 $&output_1 $&preamp_1"
.endc
.end
