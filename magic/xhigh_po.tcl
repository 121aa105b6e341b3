# res_xhigh_po segment

# Draw one segment with the kit's device generator
# The caller sets device, width, length and gds before sourcing this file. Every step
# runs under catch, because Magic goes on after a failed command and exits with 0.
if {[catch {
    load segment -silent
    box 0 0 0 0
    magic::gencell sky130::$device segment_0 w $width l $length m 1 nx 1 guard 0
    select top cell
    gds write $gds
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
