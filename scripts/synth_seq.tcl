# usage: yosys -c scripts/synth_seq.tcl
# Writes build/hazwake_seq_synth.v, or into the folder SEQ_SYNTH_DIR names.

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_seq: PDK_ROOT is not set"
    exit 1
}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file readable $liberty]} {
    puts stderr "synth_seq: no liberty file $liberty"
    exit 1
}
set build [file join $root build]
if {[info exists ::env(SEQ_SYNTH_DIR)] && $::env(SEQ_SYNTH_DIR) ne ""} {
    set build [file normalize $::env(SEQ_SYNTH_DIR)]
}
file mkdir $build

yosys read_liberty -lib $liberty
yosys read_slang [file join $root rtl hazwake_seq.sv] --top hazwake_seq
yosys hierarchy -check -top hazwake_seq
yosys synth -top hazwake_seq -flatten

# flops
yosys dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *dfrbp_2 -dont_use *dfrbpq_2
yosys opt_clean

# Only single-drive cells are used, because the load is a few gates at
# 1 MHz and every larger cell adds leakage in the power-down state.
yosys abc -liberty $liberty \
    -dont_use sg13g2_sighold -dont_use sg13g2_antennanp -dont_use sg13g2_dlygate* \
    -dont_use *lgcp* -dont_use *_2 -dont_use *_4 -dont_use *_8 -dont_use *_16

# constants
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

yosys check -assert
yosys tee -o [file join $build hazwake_seq_synth.txt] stat -liberty $liberty
yosys write_verilog -noattr [file join $build hazwake_seq_synth.v]
