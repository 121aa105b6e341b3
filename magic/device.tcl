# Kit device

# Draw one device with the kit's generator
# The caller sets device, parameters and gds before sourcing this file. Every step runs
# under catch, because Magic goes on after a failed command and exits with 0.
if {[catch {
    load device -silent
    box 0 0 0 0
    magic::gencell sky130::$device device_0 {*}$parameters
    select top cell
    gds write $gds
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
