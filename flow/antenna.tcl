# Antenna margin after global routing
# Repair with a 30% margin here, so the detailed route finds no antenna fault and
# needs no second pass.
repair_antennas -ratio_margin 30
check_placement -verbose
