source [file join [file dirname [info script]] helpers.tcl]

proc flipflop_nets {stages} {
    lsort -unique [concat {*}[lmap device [nivora::layout::flipflop::devices $stages] {lindex $device 5}]]
}

test flipflop-1 {stages of 0, of 1.5 or garbled are refused} -body {
    lmap stages {0 1.5 two} {
        catch {nivora::layout::flipflop::columns $stages} message
        set message
    }
} -result {{nivora: a flip-flop of "0" stages: give a whole number of at least 1} {nivora: a flip-flop of "1.5" stages: give a whole number of at least 1} {nivora: a flip-flop of "two" stages: give a whole number of at least 1}}

test flipflop-2 {one stage is 16 sites and each further stage adds 13} -body {
    lmap stages {1 2 3} {nivora::layout::flipflop::sites $stages}
} -result {16 29 42}

test flipflop-3 {dfxtp_1 and sync2_1 take their sites from the generator} -body {
    list [dict get $nivora::recipes dfxtp_1 sites] [dict get $nivora::recipes sync2_1 sites]
} -result {16 29}

test flipflop-4 {one stage has 22 devices and two share the clock inverters in 40} -body {
    lmap stages {1 2} {llength [nivora::layout::flipflop::devices $stages]}
} -result {22 40}

test flipflop-5 {the second stage takes the first stage's output q1, and no inner net is a port} -body {
    set devices [nivora::layout::flipflop::devices 2]
    list [lsearch -inline -index 0 $devices MN12] [lsearch -inline -index 0 $devices MP12] \
        [lsearch -all -inline [flipflop_nets 2] {[A-Z]*}]
} -result {{MN12 nfet 0.36 0.15 1 {m2 ckb q1 VNB} {tg1_2 n}} {MP12 pfet_hvt 0.42 0.15 1 {m2 ckd q1 VPB} {tg1_2 p}} {CLK D Q VGND VNB VPB VPWR}}

test flipflop-6 {q1 is driven from the first stage's s, and Q from the last stage's} -body {
    lmap name {MN11 MP11 MN20 MP20} {lindex [lsearch -inline -index 0 [nivora::layout::flipflop::devices 2] $name] 5}
} -result {{q1 s1 VGND VNB} {q1 s1 VPWR VPB} {Q s2 VGND VNB} {Q s2 VPWR VPB}}

test flipflop-6a {the sb inverter of every stage keeps its keeper to itself} -body {
    lmap name {MN10 MN19} {lindex [lsearch -inline -index 0 [nivora::layout::flipflop::devices 2] $name] 5}
} -result {{sb1 s1 VGND VNB} {sb2 s2 VGND VNB}}

test flipflop-7 {every device of two stages stands in a column of the cell} -body {
    set columns [nivora::layout::flipflop::columns 2]
    lsearch -all -inline -not [lmap device [nivora::layout::flipflop::devices 2] {
        expr {[dict exists $columns [lindex $device 6 0]] ? "" : [lindex $device 0]}
    }] {}
} -result {}

test flipflop-8 {the second stage stands 13 sites to the right of the first} -body {
    set columns [nivora::layout::flipflop::columns 2]
    format %.3f [expr {[dict get $columns tg1_2] - [dict get $columns tg1_1]}]
} -result 6.240

test flipflop-9 {the Verilog of two stages chains two registers on CLK} -body {
    set text [nivora::views::verilog nivora__sync2_1 [dict get $nivora::recipes sync2_1] tcl/nivora/cells/sync2_1.tcl]
    regexp -inline {reg stage1, Q;\n    always @\(posedge CLK\) begin\n        stage1 <= D;\n        Q <= stage1;\n    end} $text
} -result {{reg stage1, Q;
    always @(posedge CLK) begin
        stage1 <= D;
        Q <= stage1;
    end}}

test flipflop-10 {the Verilog of one stage keeps a single register} -body {
    set text [nivora::views::verilog nivora__dfxtp_1 [dict get $nivora::recipes dfxtp_1] tcl/nivora/cells/dfxtp_1.tcl]
    list [regexp {reg Q;\n    always @\(posedge CLK\)\n        Q <= D;} $text] [regexp {stage1} $text]
} -result {1 0}
