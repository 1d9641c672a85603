# Runs the floorplan named in LAYOUT_SCRIPT and exits 1 when it fails,
# because Magic prints a script's error, goes on and exits 0.
if {[catch {source $::env(LAYOUT_SCRIPT)} message]} {
    puts "layout failed: $message"
    exit 1
}
exit 0
