# Shared set-up of the test suites

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nicktrim
set cases [file join $root tests cases]

# message of a failing call, or "no error"
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# a sizes file made from a dict text, in the test's temporary folder
proc sizes_file {name text} {
    return [makeFile $text $name]
}
