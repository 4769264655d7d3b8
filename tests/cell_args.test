source [file join [file dirname [info script]] helpers.tcl]

# REFUSED CALLS
test cell-args-1 {an unknown cell is refused and nothing is written} -setup {
    set out [scratch_dir]
} -body {
    list [catch {nivora::cell nand9_1 -out $out} message] $message [files_under $out]
} -match glob -result {1 {nivora::cell: unknown cell "nand9_1": use one of *inv_1*tap_1*} {}}

test cell-args-2 {an empty name is refused} -setup {
    set out [scratch_dir]
} -body {
    list [catch {nivora::cell "" -out $out} message] $message [files_under $out]
} -match glob -result {1 {nivora::cell: empty cell name: use one of *inv_1*} {}}

test cell-args-3 {a name with a path is refused} -setup {
    set out [scratch_dir]
} -body {
    list [catch {nivora::cell ../inv_1 -out $out} message] $message [files_under $out]
} -match glob -result {1 {nivora::cell: cell name "../inv_1" holds a path: *} {}}

test cell-args-4 {a full name with a path is refused} -setup {
    set out [scratch_dir]
} -body {
    list [catch {nivora::cell lib/nivora__inv_1 -out $out} message] $message [files_under $out]
} -match glob -result {1 {nivora::cell: cell name "lib/nivora__inv_1" holds a path: *} {}}

test cell-args-5 {an unknown option is refused} -setup {
    set out [scratch_dir]
} -body {
    list [catch {nivora::cell inv_1 -outdir $out} message] $message [files_under $out]
} -result [list 1 {nivora::cell: unknown option "-outdir": use -out} {}]

test cell-args-6 {an option without its value is refused} -setup {
    set out [scratch_dir]
} -body {
    list [catch {nivora::cell inv_1 -out} message] $message [files_under $out]
} -result [list 1 {nivora::cell: option "-out" needs a value} {}]

test cell-args-7 {an empty output folder is refused} -body {
    list [catch {nivora::cell inv_1 -out ""} message] $message
} -result {1 {nivora::cell: option "-out" needs a value}}

test cell-args-8 {an output folder that is a file is refused} -setup {
    set out [scratch_dir]
    set blocker [file join $out views]
    close [open $blocker w]
} -body {
    set result [list [catch {nivora::cell inv_1 -out $blocker} message] $message [files_under $out]]
    string map [list $out OUT] $result
} -result {1 {nivora::cell: output folder "OUT/views" is a file} OUT/views}

test cell-args-9 {a kit cell name is refused} -setup {
    set out [scratch_dir]
} -body {
    list [catch {nivora::cell sky130_fd_sc_hd__inv_1 -out $out} message] [files_under $out]
} -result {1 {}}

# ACCEPTED NAMES
test cell-names-1 {short and full names build the same cell} -setup {
    set short_out [scratch_dir]
    set full_out [scratch_dir]
} -body {
    nivora::cell tap_1 -out $short_out
    nivora::cell nivora__tap_1 -out $full_out
    list [lmap path [files_under $short_out] {file tail $path}] \
        [string equal [read_text [file join $short_out nivora__tap_1.lef]] \
            [read_text [file join $full_out nivora__tap_1.lef]]]
} -result {{nivora__tap_1.cdl nivora__tap_1.lef nivora__tap_1.mag nivora__tap_1.v} 1}

# DEVICE PLACES
# A recipe copy with one device moved, registered under a scratch name
proc moved_recipe {name place} {
    set recipe [dict get $nivora::recipes dfxtp_1]
    set devices [dict get $recipe devices]
    lset devices 0 end $place
    dict set recipe devices $devices
    dict set nivora::recipes $name $recipe
}

test cell-place-1 {a device in an unknown column is refused and nothing is written} -setup {
    set out [scratch_dir]
    moved_recipe moved_1 {i9 n}
} -body {
    list [catch {nivora::cell moved_1 -out $out} message] $message [files_under $out]
} -cleanup {
    dict unset nivora::recipes moved_1
} -match glob -result {1 {nivora: device MN1 names the column "i9": use one of d_riser, d, tg1, *} {}}

test cell-place-2 {a device in an unknown row is refused} -setup {
    set out [scratch_dir]
    moved_recipe moved_2 {i1 x}
} -body {
    list [catch {nivora::cell moved_2 -out $out} message] $message [files_under $out]
} -cleanup {
    dict unset nivora::recipes moved_2
} -result {1 {nivora: device MN1 names the row "x": use one of n, p} {}}

test cell-place-3 {a place of three words is refused} -setup {
    set out [scratch_dir]
    moved_recipe moved_3 {i1 n 2}
} -body {
    list [catch {nivora::cell moved_3 -out $out} message] $message [files_under $out]
} -cleanup {
    dict unset nivora::recipes moved_3
} -result {1 {nivora: device MN1 has the place "i1 n 2": give {x y} or {column row}} {}}

test cell-place-4 {a column place puts the device on the row's diffusion bottom} -body {
    set recipe [dict get $nivora::recipes dfxtp_1]
    list [nivora::device_point $recipe MN11 0.65 {i6 n}] [nivora::device_point $recipe MP3 0.42 {tg1 p}] \
        [nivora::device_point $recipe MN0 0.65 {0.82 0.66}]
} -result {{5.68 0.605} {0.58 2.36} {0.82 0.66}}
