# ==============================================================================
# gain_decoder.tcl -- Yosys synthesis of the gain decoder to sg13g2 cells
# ==============================================================================

yosys -import

# ------------------------------------------------------------------------------
# Inputs and outputs
# ------------------------------------------------------------------------------

set liberty $::env(DECODER_LIBERTY)
set rtl     $::env(DECODER_RTL)
set json    $::env(DECODER_JSON)
set netlist $::env(DECODER_VERILOG)

# ------------------------------------------------------------------------------
# Read
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang $rtl
hierarchy -check -top gain_decoder

# ------------------------------------------------------------------------------
# Flip-flops
# ------------------------------------------------------------------------------
# The en[0] register loads its reset value on every edge, and opt_dff folds
# such a register into a constant even when it is kept. Kept registers are
# therefore mapped to kit cells before the first full optimisation, while the
# frontend's buffer still stands between the constant and their D input. The
# count check below fails the run if one was folded anyway.
#
# dfrbpq has no Q_N and is excluded, so the reset-high en[0] register is driven
# straight from the Q_N pin of a dfrbp instead of through an extra inverter.

opt_dff -nodffe -nosdff a:keep
simplemap t:\$aldff t:\$adff
dfflibmap -dont_use sg13g2_dfrbpq_* -liberty $liberty a:keep

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

synth -top gain_decoder -flatten
dfflibmap -dont_use sg13g2_dfrbpq_* -liberty $liberty
abc -D 5000 -liberty $liberty
opt_clean -purge

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

select -assert-count 21 t:sg13g2_dfrbp_1
select -assert-count 21 t:sg13g2_dlygate4sd1_1
select -assert-count 21 t:sg13g2_and2_2
select -assert-count 21 t:sg13g2_buf_8
select -assert-none t:\$*
check -assert
stat -liberty $liberty

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

write_json $json
write_verilog -noattr -noexpr $netlist
