# Whole outputs of a step

package provide ladex::output 1.0

namespace eval ::ladex::output {}

# Give the temporary name beside a final path
proc ::ladex::output::partial {path} {
    return "$path.partial-[pid]"
}

# Check that every final path can be written, making its folder
proc ::ladex::output::check {paths} {
    foreach path $paths {
        set folder [file dirname $path]
        if {[file isdirectory $path]} {
            error "cannot write $path: a folder stands under that name"
        }
        if {[catch {file mkdir $folder} message]} {
            error "cannot write $path: $message"
        }
        if {![file writable $folder]} {
            error "cannot write $path: its folder is not writable"
        }
    }
}

# Rename finished files to their final names, in the order given
# Give the file that make takes as the step's target last, so that it stands
# only when every other output of the step does. Remove the files that were
# not renamed when one rename fails.
proc ::ladex::output::place {moves} {
    set left $moves
    try {
        foreach {from to} $moves {
            if {[file isdirectory $to]} {
                error "cannot write $to: a folder stands under that name"
            }
            file rename -force $from $to
            set left [lrange $left 2 end]
        }
    } on error {message} {
        foreach {from to} $left {file delete $from}
        error $message
    }
}

# Write a step's files whole, each through a temporary name
# Take pairs of final path and text, the make target last. Write every file
# before any is renamed, and leave the old files when one cannot be written.
proc ::ladex::output::writeFiles {files} {
    check [dict keys $files]
    set moves {}
    try {
        foreach {path text} $files {
            set temporary [partial $path]
            lappend moves $temporary $path
            set channel [open $temporary w]
            try {
                puts -nonewline $channel $text
            } finally {
                close $channel
            }
        }
    } on error {message} {
        foreach {temporary path} $moves {file delete $temporary}
        error "cannot write [lindex $moves end]: $message"
    }
    place $moves
}
