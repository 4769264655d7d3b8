# The resizer and the clock tree builder stop (RSZ-0022, RSZ-0110) in a
# library without a buffer, so both are left out until buf_4 is drawn. The
# clock pin then drives its flip-flops over one routed net.
proc repair_design_helper {} {
    puts "repair_design left out: the library has no buffer cell yet"
}

proc clock_tree_synthesis {args} {
    puts "clock_tree_synthesis left out: the library has no buffer cell yet"
}
