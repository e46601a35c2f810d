# Sequencer to kit cells

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(NETLIST_DIR)
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2}

# Map each top on its own, the whole sequencer and its output gate alone
foreach {top name} {gulrx_sequencer sequencer gulrx_test_gate test_gate} {
  design -reset
  read_liberty -lib $liberty
  read_slang --top $top {*}[lsort [glob rtl/*.sv]]
  hierarchy -check -top $top
  synth -flatten -top $top
  dfflibmap -liberty $liberty {*}$dont_use
  abc -liberty $liberty {*}$dont_use
  opt_clean -purge

  # Tie constants to kit cells and buffer ports joined by a wire
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  insbuf -buf sg13g2_buf_1 A X
  opt_clean -purge
  yosys rename -enumerate
  check -assert
  stat -liberty $liberty

  write_verilog -noattr -noexpr $out/$name.v
  write_json $out/$name.json
}
