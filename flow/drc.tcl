# Curlew control final routing check

# Read the final database
# flow.py sets these.
foreach name {CURLEW_ODB CURLEW_DRC} {
  if {![info exists ::env($name)]} {
    puts "drc: missing $name"
    exit 1
  }
}
if {![file exists $::env(CURLEW_ODB)]} {
  puts "drc: missing $::env(CURLEW_ODB)"
  exit 1
}
read_db $::env(CURLEW_ODB)

# Check the wires with the fill cells in place
file delete -force $::env(CURLEW_DRC)
drt::check_drc -output_file $::env(CURLEW_DRC)
if {![file exists $::env(CURLEW_DRC)]} {
  puts "drc: no report written"
  exit 1
}
puts "drc: done"
