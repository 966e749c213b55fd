* devnap sequencer RTL through d_cosim, for the sequence bench
* Its inputs come from the bench's digital source, so no analog-to-digital bridge
* sits on the clock. HDR_EN, ISO_N and READY leave through DAC bridges and kit buffers.
.subckt devnap_sequencer_cosim clk_d rst_n_d sleep_d settle1_d settle0_d sd_d test_en_d
+ HDR_EN ISO_N READY CUT TEST VDD VSS

* SEQUENCER RTL
* Ports in RTL order, inputs then outputs, SETTLE MSB first. The digital clock
* leads the macro's CLK pin by half the source's edge and the host clock buffer,
* about 0.1 ns, so the delay is that plus the mean CLK->Q of sg13g2_dfrbpq_1 at typical.
ASEQ [clk_d rst_n_d sleep_d settle1_d settle0_d sd_d test_en_d] [hdr_en_d iso_n_d ready_d cut_d test_d] sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/devnap_sequencer.vvp"] delay=240p)

* OUTPUT BRIDGES
AOUT [hdr_en_d iso_n_d ready_d cut_d test_d] [hdr_en_q iso_n_q ready_q cut_q test_q] flop_output
.model flop_output dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* OUTPUT BUFFERS
XHDR_EN HDR_EN hdr_en_q VDD VSS sg13g2_buf_1
XISO_N ISO_N iso_n_q VDD VSS sg13g2_buf_1
XREADY READY ready_q VDD VSS sg13g2_buf_1
XCUT CUT cut_q VDD VSS sg13g2_buf_1
XTEST TEST test_q VDD VSS sg13g2_buf_1

.ends devnap_sequencer_cosim
