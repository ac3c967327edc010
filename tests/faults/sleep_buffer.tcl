# Deliberate test bug: a kit buffer is put on the sleep net e76 in front of the
# receiver u_r_hi of the routed comparator, so the receiver's side input is no longer
# the net that puts u_ng54 and u_g54 to sleep. The logic is unchanged.

lassign $argv path
set channel [open $path r]
set text [read $channel]
close $channel

# Move u_r_hi's side input onto the buffer
if {![regsub {(u_r_hi \([^;]*)\.B\(e76\)} $text {\1.B(e76_buffered)} text]} {
    puts "sleep_buffer: u_r_hi does not take e76 on B in $path"
    exit 1
}
if {![regsub {\n wire e76;} $text "\n wire e76;\n wire e76_buffered;" text]} {
    puts "sleep_buffer: no wire e76 in $path"
    exit 1
}
regsub {\nendmodule} $text "\n sky130_fd_sc_hd__buf_1 sleep_buffer (.A(e76),\n    .X(e76_buffered));\nendmodule" text

set channel [open $path w]
puts -nonewline $channel $text
close $channel
puts "sleep_buffer: e76 buffered in front of u_r_hi/B in $path"
