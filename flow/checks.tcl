# Checks of the final database of kamsa_cal (OpenROAD; flow/run.sh runs it): antenna rules and the
# legality of the placement. kamsa/flow.py reads the lines that start with "kamsa" and the tools' own
# messages. Environment: KAMSA_ODB.
read_db $::env(KAMSA_ODB)
puts "kamsa antennas"
check_antennas -verbose
puts "kamsa placement"
if {[catch {check_placement -verbose} message]} {
    puts "kamsa placement failed: $message"
} else {
    puts "kamsa placement legal"
}
puts "kamsa end"
