# Antenna check of one routed block

# Read libraries and block
foreach lef [split $::env(LC_LEFS) "\n"] {
  read_lef $lef
}
read_def $::env(LC_DEF)

# Report every net with its ratios
check_antennas -verbose -report_file $::env(LC_REPORT)
