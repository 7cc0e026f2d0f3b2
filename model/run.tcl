source [file join [file dirname [file normalize [info script]]] runner.tcl]

if {[catch {runner::main} figures]} {
    puts stderr "model: $figures"
    exit 1
}
foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
