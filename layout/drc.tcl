# Magic's full DRC of the drawn fogrx_ffe (run by layout/build.sh): reads build/layout/fogrx_ffe.gds, prints each
# rule broken with its places (um) and a last line "DRC_TOTAL n".
gds read build/layout/fogrx_ffe.gds
load fogrx_ffe
select top cell
drc style drc(full)
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
    puts "DRC rule broken ([llength $boxes] places): $why"
    foreach b [lrange $boxes 0 4] { puts "    at [format {%.3f %.3f %.3f %.3f} {*}[lmap v $b {expr {$v * 0.005}}]] um" }
    incr n [llength $boxes]
}
puts "DRC_TOTAL $n"
quit -noprompt
