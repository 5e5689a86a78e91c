# RTC encoder synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth
file mkdir $out

# Read the cells and elaborate at N = 32
read_liberty -lib $liberty
read_slang rtl/rtc_encoder.sv --top rtc_encoder
hierarchy -check -top rtc_encoder

# Stop on any latch that the RTL infers
yosys proc
select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH_*} {t:$_DLATCHSR_*}

# Map to the kit's cells
synth -top rtc_encoder -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# Check the mapped netlist
select -assert-none {t:$*} t:sg13g2_dlh* t:sg13g2_dll*
check -assert
tee -o $out/rtc_encoder.stat stat -liberty $liberty

# Write the netlists
write_verilog -noattr $out/rtc_encoder.v
write_json $out/rtc_encoder.json
