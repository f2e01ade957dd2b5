# impulse::kit -- where the IHP SG13G2 kit is, and what a deck needs from it at run time.
namespace eval ::impulse::kit {
    namespace export root spiceinit prepare_dir
}

# root -- $PDK_ROOT/ihp-sg13g2 (PDK_ROOT defaults to /opt/pdk), checked to hold the ngspice set-up.
proc ::impulse::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { set ::env(PDK_ROOT) /opt/pdk }
    set r [file join $::env(PDK_ROOT) ihp-sg13g2]
    set init [file join $r libs.tech ngspice .spiceinit]
    if {![file exists $init]} {
        ::impulse::util::fail "$init: IHP SG13G2 kit not found (set PDK_ROOT to the folder holding ihp-sg13g2)"
    }
    # The kit's .spiceinit reads $PDK; without it the OSDI models silently fail to load.
    set ::env(PDK) ihp-sg13g2
    return $r
}

proc ::impulse::kit::spiceinit {} { return [file join [root] libs.tech ngspice .spiceinit] }
proc ::impulse::kit::models_dir {} { return [file join [root] libs.tech ngspice models] }
proc ::impulse::kit::stdcell_spice {} { return [file join [root] libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] }
proc ::impulse::kit::liberty {name} { return [file join [root] libs.ref sg13g2_stdcell lib sg13g2_stdcell_$name.lib] }
proc ::impulse::kit::lef {} { return [file join [root] libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] }

# prepare_dir DIR -- copy the kit's .spiceinit beside the decks in DIR (never into the repo).
proc ::impulse::kit::prepare_dir {dir} {
    file mkdir $dir
    file copy -force [spiceinit] [file join $dir .spiceinit]
    return $dir
}
