# Antenna diodes after global routing
# Insert diodes with a 30% margin before the detailed route, in place of the
# flow's jumpers, which the detailed router does not always keep. A fault left
# after the detailed route costs a second routing pass.
repair_antennas -diode_only -ratio_margin 30 -iterations 3
check_placement -verbose
