# ---------------------------------------------------------------------------
# build.tcl : draws one leaf cell and writes its views
# ---------------------------------------------------------------------------

set cell   $env(CELL)
set source [file join $env(ROOT) layout cells $cell.tcl]

if {[catch {source $source} message]} {
    puts stderr "build.tcl: $cell: $message"
    quit -noprompt
    exit 1
}

load $cell
select top cell
gds write [file join $env(ROOT) build gds $cell.gds]
quit -noprompt
