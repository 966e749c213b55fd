yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# READ
read_liberty -lib $liberty
read_slang rtl/devnap_sequencer.sv
hierarchy -check -top devnap_sequencer

# GENERIC SYNTHESIS
# Keep the hand-picked state encoding, since fsm recoding would break the glitch-free outputs.
synth -top devnap_sequencer -nofsm -flatten

# MAP TO KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
check -assert -mapped
stat -liberty $liberty

# WRITE
write_json build/devnap_sequencer.json
