# Reduces the flip-flops' tables that make sim left in build/char again and
# writes the Liberty files from them, so that a fault planted in the
# reduction reaches the Liberty without new ngspice runs.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char char.tcl]

foreach corner {tt ss} {
    foreach cell [nivora::char::logic_cells] {
        set recipe [nivora::char::recipe $cell]
        if {![nivora::char::is_sequential $recipe]} {
            continue
        }
        set folder [file join build char $corner $cell]
        set deck [nivora::char::sequential_deck $cell $recipe $corner [file normalize build/extracted/nivora__$cell.spice]]
        set table [nivora::char::read_sequential_table [file join $folder table.txt] $deck]
        set reduced [nivora::char::reduce_sequential $recipe $corner $table [dict get $deck searches]]
        nivora::char::write_file [file join $folder reduced.tcl] "$reduced\n"
    }
    puts "reduce_again: wrote [nivora::char::library $corner build/char build/liberty]"
}
