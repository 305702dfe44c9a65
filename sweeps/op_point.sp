* channel bias point for the operating-point table
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* CONTROLS
* every block enabled, as in the finish phase of the wake-up; code at mid-scale, half unit off
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en lenable 100
vlna_en lenable 0 {vdd}
rcomp_en comp_en cenable 100
vcomp_en cenable 0 {vdd}
rstrobe strobe 0 100
rhalf half 0 100
rc5 code5 c5 100
vc5 c5 0 {vdd}
rc4 code4 0 100
rc3 code3 0 100
rc2 code2 0 100
rc1 code1 0 100
rc0 code0 0 100

* RF INPUT AND LO, lo_ip HELD HIGH
rrf rf_in 0 50
xlo lo_ip lo_in lo_qp lo_qn lo_static

* CHANNEL
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xrf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd 0 rx_rf
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb

.control
set num_threads=1
op

* LNA PAIR AND CASCODES
let lna_in_p_vgs = @m.xrf.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vgs]
let lna_in_p_vth = @m.xrf.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vth]
let lna_in_p_vds = @m.xrf.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vds]
let lna_in_p_vdsat = @m.xrf.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let lna_in_p_id = @m.xrf.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
print lna_in_p_vgs lna_in_p_vth lna_in_p_vds lna_in_p_vdsat lna_in_p_id
let lna_in_n_vgs = @m.xrf.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vgs]
let lna_in_n_vth = @m.xrf.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vth]
let lna_in_n_vds = @m.xrf.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vds]
let lna_in_n_vdsat = @m.xrf.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let lna_in_n_id = @m.xrf.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[id]
print lna_in_n_vgs lna_in_n_vth lna_in_n_vds lna_in_n_vdsat lna_in_n_id
let lna_cas_p_vgs = @m.xrf.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8[vgs]
let lna_cas_p_vth = @m.xrf.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8[vth]
let lna_cas_p_vds = @m.xrf.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8[vds]
let lna_cas_p_vdsat = @m.xrf.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let lna_cas_p_id = @m.xrf.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8[id]
print lna_cas_p_vgs lna_cas_p_vth lna_cas_p_vds lna_cas_p_vdsat lna_cas_p_id
let lna_cas_n_vgs = @m.xrf.xcore.xlna.xm4.msky130_fd_pr__nfet_01v8[vgs]
let lna_cas_n_vth = @m.xrf.xcore.xlna.xm4.msky130_fd_pr__nfet_01v8[vth]
let lna_cas_n_vds = @m.xrf.xcore.xlna.xm4.msky130_fd_pr__nfet_01v8[vds]
let lna_cas_n_vdsat = @m.xrf.xcore.xlna.xm4.msky130_fd_pr__nfet_01v8[vdsat]
let lna_cas_n_id = @m.xrf.xcore.xlna.xm4.msky130_fd_pr__nfet_01v8[id]
print lna_cas_n_vgs lna_cas_n_vth lna_cas_n_vds lna_cas_n_vdsat lna_cas_n_id

* AUX STAGES
let aux_cd_vgs = @m.xrf.xcore.xaux.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs]
let aux_cd_vth = @m.xrf.xcore.xaux.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let aux_cd_vds = @m.xrf.xcore.xaux.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let aux_cd_vdsat = @m.xrf.xcore.xaux.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let aux_cd_id = @m.xrf.xcore.xaux.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
print aux_cd_vgs aux_cd_vth aux_cd_vds aux_cd_vdsat aux_cd_id
let aux_cs_vgs = @m.xrf.xcore.xaux.xm2.msky130_fd_pr__nfet_01v8[vgs]
let aux_cs_vth = @m.xrf.xcore.xaux.xm2.msky130_fd_pr__nfet_01v8[vth]
let aux_cs_vds = @m.xrf.xcore.xaux.xm2.msky130_fd_pr__nfet_01v8[vds]
let aux_cs_vdsat = @m.xrf.xcore.xaux.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let aux_cs_id = @m.xrf.xcore.xaux.xm2.msky130_fd_pr__nfet_01v8[id]
print aux_cs_vgs aux_cs_vth aux_cs_vds aux_cs_vdsat aux_cs_id

* MIXER SWITCHES
let mix_on_vgs = @m.xrf.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[vgs]
let mix_on_vth = @m.xrf.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[vth]
let mix_on_vds = @m.xrf.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[vds]
let mix_on_vdsat = @m.xrf.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let mix_on_id = @m.xrf.xcore.xmix.xm1.msky130_fd_pr__nfet_01v8[id]
print mix_on_vgs mix_on_vth mix_on_vds mix_on_vdsat mix_on_id
let mix_off_vgs = @m.xrf.xcore.xmix.xm3.msky130_fd_pr__nfet_01v8[vgs]
let mix_off_vth = @m.xrf.xcore.xmix.xm3.msky130_fd_pr__nfet_01v8[vth]
let mix_off_vds = @m.xrf.xcore.xmix.xm3.msky130_fd_pr__nfet_01v8[vds]
let mix_off_vdsat = @m.xrf.xcore.xmix.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let mix_off_id = @m.xrf.xcore.xmix.xm3.msky130_fd_pr__nfet_01v8[id]
print mix_off_vgs mix_off_vth mix_off_vds mix_off_vdsat mix_off_id

* OTA
let ota_in_p_vgs = @m.xbb.xtia.xota.xm12.msky130_fd_pr__pfet_01v8[vgs]
let ota_in_p_vth = @m.xbb.xtia.xota.xm12.msky130_fd_pr__pfet_01v8[vth]
let ota_in_p_vds = @m.xbb.xtia.xota.xm12.msky130_fd_pr__pfet_01v8[vds]
let ota_in_p_vdsat = @m.xbb.xtia.xota.xm12.msky130_fd_pr__pfet_01v8[vdsat]
let ota_in_p_id = @m.xbb.xtia.xota.xm12.msky130_fd_pr__pfet_01v8[id]
print ota_in_p_vgs ota_in_p_vth ota_in_p_vds ota_in_p_vdsat ota_in_p_id
let ota_in_n_vgs = @m.xbb.xtia.xota.xm13.msky130_fd_pr__pfet_01v8[vgs]
let ota_in_n_vth = @m.xbb.xtia.xota.xm13.msky130_fd_pr__pfet_01v8[vth]
let ota_in_n_vds = @m.xbb.xtia.xota.xm13.msky130_fd_pr__pfet_01v8[vds]
let ota_in_n_vdsat = @m.xbb.xtia.xota.xm13.msky130_fd_pr__pfet_01v8[vdsat]
let ota_in_n_id = @m.xbb.xtia.xota.xm13.msky130_fd_pr__pfet_01v8[id]
print ota_in_n_vgs ota_in_n_vth ota_in_n_vds ota_in_n_vdsat ota_in_n_id
let ota_tail_vgs = @m.xbb.xtia.xota.xm11.msky130_fd_pr__pfet_01v8[vgs]
let ota_tail_vth = @m.xbb.xtia.xota.xm11.msky130_fd_pr__pfet_01v8[vth]
let ota_tail_vds = @m.xbb.xtia.xota.xm11.msky130_fd_pr__pfet_01v8[vds]
let ota_tail_vdsat = @m.xbb.xtia.xota.xm11.msky130_fd_pr__pfet_01v8[vdsat]
let ota_tail_id = @m.xbb.xtia.xota.xm11.msky130_fd_pr__pfet_01v8[id]
print ota_tail_vgs ota_tail_vth ota_tail_vds ota_tail_vdsat ota_tail_id
let ota_load_p_vgs = @m.xbb.xtia.xota.xm14.msky130_fd_pr__nfet_01v8[vgs]
let ota_load_p_vth = @m.xbb.xtia.xota.xm14.msky130_fd_pr__nfet_01v8[vth]
let ota_load_p_vds = @m.xbb.xtia.xota.xm14.msky130_fd_pr__nfet_01v8[vds]
let ota_load_p_vdsat = @m.xbb.xtia.xota.xm14.msky130_fd_pr__nfet_01v8[vdsat]
let ota_load_p_id = @m.xbb.xtia.xota.xm14.msky130_fd_pr__nfet_01v8[id]
print ota_load_p_vgs ota_load_p_vth ota_load_p_vds ota_load_p_vdsat ota_load_p_id
let ota_load_n_vgs = @m.xbb.xtia.xota.xm15.msky130_fd_pr__nfet_01v8[vgs]
let ota_load_n_vth = @m.xbb.xtia.xota.xm15.msky130_fd_pr__nfet_01v8[vth]
let ota_load_n_vds = @m.xbb.xtia.xota.xm15.msky130_fd_pr__nfet_01v8[vds]
let ota_load_n_vdsat = @m.xbb.xtia.xota.xm15.msky130_fd_pr__nfet_01v8[vdsat]
let ota_load_n_id = @m.xbb.xtia.xota.xm15.msky130_fd_pr__nfet_01v8[id]
print ota_load_n_vgs ota_load_n_vth ota_load_n_vds ota_load_n_vdsat ota_load_n_id
let ota_keep_p_vgs = @m.xbb.xtia.xota.xm16.msky130_fd_pr__pfet_01v8[vgs]
let ota_keep_p_vth = @m.xbb.xtia.xota.xm16.msky130_fd_pr__pfet_01v8[vth]
let ota_keep_p_vds = @m.xbb.xtia.xota.xm16.msky130_fd_pr__pfet_01v8[vds]
let ota_keep_p_vdsat = @m.xbb.xtia.xota.xm16.msky130_fd_pr__pfet_01v8[vdsat]
let ota_keep_p_id = @m.xbb.xtia.xota.xm16.msky130_fd_pr__pfet_01v8[id]
print ota_keep_p_vgs ota_keep_p_vth ota_keep_p_vds ota_keep_p_vdsat ota_keep_p_id
let ota_keep_n_vgs = @m.xbb.xtia.xota.xm17.msky130_fd_pr__pfet_01v8[vgs]
let ota_keep_n_vth = @m.xbb.xtia.xota.xm17.msky130_fd_pr__pfet_01v8[vth]
let ota_keep_n_vds = @m.xbb.xtia.xota.xm17.msky130_fd_pr__pfet_01v8[vds]
let ota_keep_n_vdsat = @m.xbb.xtia.xota.xm17.msky130_fd_pr__pfet_01v8[vdsat]
let ota_keep_n_id = @m.xbb.xtia.xota.xm17.msky130_fd_pr__pfet_01v8[id]
print ota_keep_n_vgs ota_keep_n_vth ota_keep_n_vds ota_keep_n_vdsat ota_keep_n_id
let ota_out_p_vgs = @m.xbb.xtia.xota.xm18.msky130_fd_pr__nfet_01v8[vgs]
let ota_out_p_vth = @m.xbb.xtia.xota.xm18.msky130_fd_pr__nfet_01v8[vth]
let ota_out_p_vds = @m.xbb.xtia.xota.xm18.msky130_fd_pr__nfet_01v8[vds]
let ota_out_p_vdsat = @m.xbb.xtia.xota.xm18.msky130_fd_pr__nfet_01v8[vdsat]
let ota_out_p_id = @m.xbb.xtia.xota.xm18.msky130_fd_pr__nfet_01v8[id]
print ota_out_p_vgs ota_out_p_vth ota_out_p_vds ota_out_p_vdsat ota_out_p_id
let ota_out_n_vgs = @m.xbb.xtia.xota.xm19.msky130_fd_pr__nfet_01v8[vgs]
let ota_out_n_vth = @m.xbb.xtia.xota.xm19.msky130_fd_pr__nfet_01v8[vth]
let ota_out_n_vds = @m.xbb.xtia.xota.xm19.msky130_fd_pr__nfet_01v8[vds]
let ota_out_n_vdsat = @m.xbb.xtia.xota.xm19.msky130_fd_pr__nfet_01v8[vdsat]
let ota_out_n_id = @m.xbb.xtia.xota.xm19.msky130_fd_pr__nfet_01v8[id]
print ota_out_n_vgs ota_out_n_vth ota_out_n_vds ota_out_n_vdsat ota_out_n_id
let ota_src_p_vgs = @m.xbb.xtia.xota.xm20.msky130_fd_pr__pfet_01v8[vgs]
let ota_src_p_vth = @m.xbb.xtia.xota.xm20.msky130_fd_pr__pfet_01v8[vth]
let ota_src_p_vds = @m.xbb.xtia.xota.xm20.msky130_fd_pr__pfet_01v8[vds]
let ota_src_p_vdsat = @m.xbb.xtia.xota.xm20.msky130_fd_pr__pfet_01v8[vdsat]
let ota_src_p_id = @m.xbb.xtia.xota.xm20.msky130_fd_pr__pfet_01v8[id]
print ota_src_p_vgs ota_src_p_vth ota_src_p_vds ota_src_p_vdsat ota_src_p_id
let ota_src_n_vgs = @m.xbb.xtia.xota.xm21.msky130_fd_pr__pfet_01v8[vgs]
let ota_src_n_vth = @m.xbb.xtia.xota.xm21.msky130_fd_pr__pfet_01v8[vth]
let ota_src_n_vds = @m.xbb.xtia.xota.xm21.msky130_fd_pr__pfet_01v8[vds]
let ota_src_n_vdsat = @m.xbb.xtia.xota.xm21.msky130_fd_pr__pfet_01v8[vdsat]
let ota_src_n_id = @m.xbb.xtia.xota.xm21.msky130_fd_pr__pfet_01v8[id]
print ota_src_n_vgs ota_src_n_vth ota_src_n_vds ota_src_n_vdsat ota_src_n_id

* COMPARATOR PREAMP
let comp_in_p_vgs = @m.xbb.xcomp.xmip.msky130_fd_pr__pfet_01v8[vgs]
let comp_in_p_vth = @m.xbb.xcomp.xmip.msky130_fd_pr__pfet_01v8[vth]
let comp_in_p_vds = @m.xbb.xcomp.xmip.msky130_fd_pr__pfet_01v8[vds]
let comp_in_p_vdsat = @m.xbb.xcomp.xmip.msky130_fd_pr__pfet_01v8[vdsat]
let comp_in_p_id = @m.xbb.xcomp.xmip.msky130_fd_pr__pfet_01v8[id]
print comp_in_p_vgs comp_in_p_vth comp_in_p_vds comp_in_p_vdsat comp_in_p_id
let comp_in_n_vgs = @m.xbb.xcomp.xmin.msky130_fd_pr__pfet_01v8[vgs]
let comp_in_n_vth = @m.xbb.xcomp.xmin.msky130_fd_pr__pfet_01v8[vth]
let comp_in_n_vds = @m.xbb.xcomp.xmin.msky130_fd_pr__pfet_01v8[vds]
let comp_in_n_vdsat = @m.xbb.xcomp.xmin.msky130_fd_pr__pfet_01v8[vdsat]
let comp_in_n_id = @m.xbb.xcomp.xmin.msky130_fd_pr__pfet_01v8[id]
print comp_in_n_vgs comp_in_n_vth comp_in_n_vds comp_in_n_vdsat comp_in_n_id
let comp_tail_vgs = @m.xbb.xcomp.xmt.msky130_fd_pr__pfet_01v8[vgs]
let comp_tail_vth = @m.xbb.xcomp.xmt.msky130_fd_pr__pfet_01v8[vth]
let comp_tail_vds = @m.xbb.xcomp.xmt.msky130_fd_pr__pfet_01v8[vds]
let comp_tail_vdsat = @m.xbb.xcomp.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let comp_tail_id = @m.xbb.xcomp.xmt.msky130_fd_pr__pfet_01v8[id]
print comp_tail_vgs comp_tail_vth comp_tail_vds comp_tail_vdsat comp_tail_id

* DAC
let dac_unit_p_vgs = @m.xbb.xdac.xmu5_0.msky130_fd_pr__pfet_01v8[vgs]
let dac_unit_p_vth = @m.xbb.xdac.xmu5_0.msky130_fd_pr__pfet_01v8[vth]
let dac_unit_p_vds = @m.xbb.xdac.xmu5_0.msky130_fd_pr__pfet_01v8[vds]
let dac_unit_p_vdsat = @m.xbb.xdac.xmu5_0.msky130_fd_pr__pfet_01v8[vdsat]
let dac_unit_p_id = @m.xbb.xdac.xmu5_0.msky130_fd_pr__pfet_01v8[id]
print dac_unit_p_vgs dac_unit_p_vth dac_unit_p_vds dac_unit_p_vdsat dac_unit_p_id
let dac_unit_n_vgs = @m.xbb.xdac.xmu0.msky130_fd_pr__pfet_01v8[vgs]
let dac_unit_n_vth = @m.xbb.xdac.xmu0.msky130_fd_pr__pfet_01v8[vth]
let dac_unit_n_vds = @m.xbb.xdac.xmu0.msky130_fd_pr__pfet_01v8[vds]
let dac_unit_n_vdsat = @m.xbb.xdac.xmu0.msky130_fd_pr__pfet_01v8[vdsat]
let dac_unit_n_id = @m.xbb.xdac.xmu0.msky130_fd_pr__pfet_01v8[id]
print dac_unit_n_vgs dac_unit_n_vth dac_unit_n_vds dac_unit_n_vdsat dac_unit_n_id
let dac_sink_p_vgs = @m.xbb.xdac.xmskp.msky130_fd_pr__nfet_01v8[vgs]
let dac_sink_p_vth = @m.xbb.xdac.xmskp.msky130_fd_pr__nfet_01v8[vth]
let dac_sink_p_vds = @m.xbb.xdac.xmskp.msky130_fd_pr__nfet_01v8[vds]
let dac_sink_p_vdsat = @m.xbb.xdac.xmskp.msky130_fd_pr__nfet_01v8[vdsat]
let dac_sink_p_id = @m.xbb.xdac.xmskp.msky130_fd_pr__nfet_01v8[id]
print dac_sink_p_vgs dac_sink_p_vth dac_sink_p_vds dac_sink_p_vdsat dac_sink_p_id
let dac_sink_n_vgs = @m.xbb.xdac.xmskn.msky130_fd_pr__nfet_01v8[vgs]
let dac_sink_n_vth = @m.xbb.xdac.xmskn.msky130_fd_pr__nfet_01v8[vth]
let dac_sink_n_vds = @m.xbb.xdac.xmskn.msky130_fd_pr__nfet_01v8[vds]
let dac_sink_n_vdsat = @m.xbb.xdac.xmskn.msky130_fd_pr__nfet_01v8[vdsat]
let dac_sink_n_id = @m.xbb.xdac.xmskn.msky130_fd_pr__nfet_01v8[id]
print dac_sink_n_vgs dac_sink_n_vth dac_sink_n_vds dac_sink_n_vdsat dac_sink_n_id
.endc
.end
