gds read $env(STOVIK_GDS)
load stovik_logic
select top cell
drc style drc(full)
drc check
drc catchup
# The count covers the top level and where cells meet it or each other, not each cell's own insides
puts "magic_drc = [drc list count total]"
foreach {rule boxes} [drc listall why] {
  puts "RULE [llength $boxes] $rule"
}
quit -noprompt
