# Whole text files

namespace eval files {}

proc files::read {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# text as given, no newline added
proc files::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
