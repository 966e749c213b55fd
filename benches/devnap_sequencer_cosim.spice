.subckt devnap_sequencer_cosim CLK RST_N SLEEP SETTLE1 SETTLE0 HDR_EN ISO_N READY VDD VSS

* INPUT BRIDGES
* One threshold at VDD/2, so no input ever reads as unknown.
AIN [CLK RST_N SLEEP SETTLE1 SETTLE0] [clk_d rst_n_d sleep_d settle1_d settle0_d] half_vdd
.model half_vdd adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* SEQUENCER RTL
* Ports in RTL order, inputs then outputs, SETTLE MSB first.
* delay puts the bridge midpoint 166 ps after the clock crossing, the mean
* CLK->Q of sg13g2_dfrbpq_1 at typical (1 ps input bridge + 140 ps + half of t_rise).
ASEQ [clk_d rst_n_d sleep_d settle1_d settle0_d] [hdr_en_d iso_n_d ready_d] sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/devnap_sequencer.vvp"] delay=140p)

* OUTPUT BRIDGES
AOUT [hdr_en_d iso_n_d ready_d] [hdr_en_q iso_n_q ready_q] flop_output
.model flop_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* OUTPUT BUFFERS
XHDR_EN HDR_EN hdr_en_q VDD VSS sg13g2_buf_1
XISO_N ISO_N iso_n_q VDD VSS sg13g2_buf_1
XREADY READY ready_q VDD VSS sg13g2_buf_1

.ends devnap_sequencer_cosim
