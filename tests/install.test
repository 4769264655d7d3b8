source [file join [file dirname [info script]] helpers.tcl]
set install_repository [file dirname [file dirname [file normalize [info script]]]]
set install_magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

proc make_package {target prefix} {
    exec make -C $::install_repository $target PREFIX=$prefix 2>@1
}

proc install_into {prefix} {
    make_package install $prefix
    return [file normalize $prefix]
}

# Every file and folder below path, relative to it
proc tree {path} {
    set entries {}
    foreach entry [glob -nocomplain -directory $path *] {
        lappend entries [file tail $entry]
        if {[file isdirectory $entry]} {
            foreach inner [tree $entry] {
                lappend entries [file join [file tail $entry] $inner]
            }
        }
    }
    return [lsort $entries]
}

# A folder in the system temporary folder, away from the repository and its tcl/
proc outside_dir {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    return $path
}

# Magic stays at its prompt after a script error and then exits with 0 at the
# end of stdin, so the body runs under catch and the script exits on its own.
proc run_magic {folder library_path body} {
    set script [nivora::views::write_text [file join $folder run.tcl] [string map [list @BODY@ $body] {
        if {[catch {@BODY@} message]} {
            puts "run.tcl: $message"
            exit 1
        }
        exit 0
    }]]
    exec env -C $folder TCLLIBPATH=$library_path timeout 300 \
        magic -dnull -noconsole -rcfile $::install_magicrc $script < /dev/null 2>@1
}

# INSTALL
test install-1 {make install copies every file of tcl/nivora and its cells, nothing else} -body {
    tree [install_into [scratch_dir]]
} -result [concat nivora [lmap entry [tree [file join $install_repository tcl nivora]] {file join nivora $entry}]]

test install-2 {Magic outside the repository loads the installed package and writes the four views} -setup {
    set prefix [install_into [scratch_dir]]
    set work [outside_dir]
} -body {
    set output [run_magic $work $prefix {
        package require nivora
        nivora::cell inv_1
        puts "nivora root: $nivora::root"
    }]
    set loaded $output
    regexp -line {^nivora root: (.*)$} $output -> loaded
    list [string map [list $prefix PREFIX] $loaded] [tree [file join $work build]]
} -cleanup {
    file delete -force $work
} -result {PREFIX/nivora {nivora__inv_1.cdl nivora__inv_1.lef nivora__inv_1.mag nivora__inv_1.v}}

test install-3 {without the package on TCLLIBPATH, package require fails with Tcl's own message} -setup {
    set work [outside_dir]
} -body {
    list [catch {run_magic $work [file join $work absent] {
        # A copy installed in a default folder would be found, so the search
        # keeps only TCLLIBPATH and the Tcl library.
        set ::auto_path [concat $::env(TCLLIBPATH) [list [info library]]]
        package require nivora
    }} message] $message
} -cleanup {
    file delete -force $work
} -match glob -result {1 {*run.tcl: can't find package nivora*}}

# UNINSTALL
test install-4 {make uninstall removes the package and keeps a file of the user beside it} -setup {
    set prefix [install_into [scratch_dir]]
    nivora::views::write_text [file join $prefix notes.txt] kept
} -body {
    make_package uninstall $prefix
    list [tree $prefix] [read_text [file join $prefix notes.txt]]
} -result {notes.txt kept}

test install-5 {make uninstall keeps the nivora folder when it holds a file of the user} -setup {
    set prefix [install_into [scratch_dir]]
    nivora::views::write_text [file join $prefix nivora notes.txt] kept
} -body {
    make_package uninstall $prefix
    list [tree $prefix] [read_text [file join $prefix nivora notes.txt]]
} -result {{nivora nivora/notes.txt} kept}

test install-6 {make install names a recipe in the installed cells that the package lacks} -setup {
    set prefix [install_into [scratch_dir]]
    nivora::views::write_text [file join $prefix nivora cells old_1.tcl] {}
} -body {
    set output [make_package install $prefix]
    list [regexp -line {^make install: .*/nivora/cells/old_1\.tcl is not in this package but will load with it} $output] \
        [file exists [file join $prefix nivora cells old_1.tcl]]
} -result {1 1}

test install-7 {make install and uninstall run without PDK_ROOT} -setup {
    set prefix [scratch_dir]
} -body {
    exec env -u PDK_ROOT make -C $install_repository install PREFIX=$prefix 2>@1
    set installed [file exists [file join $prefix nivora pkgIndex.tcl]]
    exec env -u PDK_ROOT make -C $install_repository uninstall PREFIX=$prefix 2>@1
    list $installed [tree $prefix]
} -result {1 {}}
