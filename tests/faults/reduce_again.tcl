# Reduces the tables that make sim left in build/char again and writes the
# Liberty files from them, so that a fault planted in the reduction reaches
# the Liberty without new ngspice runs.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] char char.tcl]

foreach corner {tt ss} {
    foreach cell [nivora::char::logic_cells] {
        set deck [nivora::char::job_deck $cell $corner [file normalize build/extracted/nivora__$cell.spice]]
        nivora::char::reduce_job $cell $corner [file join build char $corner $cell] $deck
    }
    puts "reduce_again: wrote [nivora::char::library $corner build/char build/liberty]"
}
