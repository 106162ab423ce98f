# obtick synthesis flow for `obtick synth` (yosys -c synth.tcl).
#
# Two modes from one script, so both netlists go through the same steps:
#   OBT_MODE=kit     shipped sg13g2_stdcell cells only
#   OBT_MODE=obtick  the same flow plus the obtick pass (extract + techmap)
#                    between generic synthesis and technology mapping.
# dfflibmap and abc only ever see the kit Liberty: obtick cells appear only
# where the pass put them (never picked by the mapper; see cell-template B1).
#
# Environment (set by obtick/synth.py):
#   OBT_DESIGN    Verilog source(s), space separated     OBT_TOP   top module
#   OBT_KIT_LIB   kit Liberty                            OBT_OUT   output stem
#   OBT_CELL_LIBS obtick cell views read as black boxes (.lib or .v), space separated
#   OBT_FAMILIES  pattern families to use (patterns/<family>.v), space separated
#   OBT_MAP       techmap file for the recognised patterns (default obtick_map.v)
#   OBT_ABC_D     clock period in ps handed to abc -D (same in both modes)
#   OBT_EXCLUDE   optional Yosys selection file (module/cell lines) of registers
#                 the pass must leave alone
yosys -import

set here [file dirname [file normalize [info script]]]
set mode $::env(OBT_MODE)
set top $::env(OBT_TOP)
set kit $::env(OBT_KIT_LIB)
set out $::env(OBT_OUT)
set dont_use {-dont_use sg13g2_lgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_slgcp_1 -dont_use sg13g2_dfrbp_2}
set map [expr {[info exists ::env(OBT_MAP)] && $::env(OBT_MAP) ne "" ? $::env(OBT_MAP) : "$here/obtick_map.v"}]

# Cell views as black boxes: kit cells (a design may instantiate them) and,
# in both modes, obtick cells (a design may instantiate them by hand).
read_liberty -lib -ignore_miss_func $kit
foreach f $::env(OBT_CELL_LIBS) {
    if {[string match *.lib $f]} { read_liberty -lib -ignore_miss_func $f } else { read_verilog -lib $f }
}
foreach f $::env(OBT_DESIGN) { read_verilog -defer -sv $f }
hierarchy -check -top $top

# Generic synthesis down to fine-grained cells ($_DFF_*, $_NOT_, $_XOR_, ...),
# without abc, so the patterns below see the flops as the design wrote them.
synth -flatten -top $top -noabc
# Normal form for matching, in both modes: gates other than XOR/XNOR as
# AND/NOT (De Morgan and mux variants of the same logic become the same
# graph), double inverters folded.  XOR/XNOR stay whole so that a T flop's
# D = Q ^ T does not share its AND with a carry chain.  abc restructures
# everything afterwards anyway.
aigmap {t:$_XOR_} {t:$_XNOR_} %u %n
opt_expr
opt_merge
opt_clean

if {$mode eq "obtick"} {
    # Needles: each family file lowered exactly like the design above
    # (every module of the file is a top of its own).
    set maps {}
    foreach fam $::env(OBT_FAMILIES) {
        design -push
        read_verilog $here/patterns/$fam.v
        synth -noabc
        aigmap {t:$_XOR_} {t:$_XNOR_} %u %n
        opt_expr
        opt_merge
        opt_clean
        design -stash obt_$fam
        design -pop
        lappend maps -map %obt_$fam
    }
    if {[llength $maps]} {
        # -wire_attr init: a flop with an init value never matches (the
        # needles have none); -cell_attr keep: kept cells are not touched.
        # The netlist before extraction names the registers that the
        # matches (listed in the log) replace, for the report.
        write_json $out.pre.json
        # Registers the driver excludes (timing guard: their cell would make
        # the worst slack worse) carry obt_skip, which no needle has.
        if {[info exists ::env(OBT_EXCLUDE)] && $::env(OBT_EXCLUDE) ne ""} {
            select -read $::env(OBT_EXCLUDE)
            setattr -set obt_skip 1
            select -clear
        }
        extract -wire_attr init -cell_attr keep -cell_attr obt_skip {*}$maps
        techmap -map $map
        opt_clean
        # every match must have become an obtick cell
        select -assert-none t:obtx_*
        # Public instance names obt_x<N> (N from $extract$...$N, see the log),
        # so that STA reports name the matches.
        tee -q -o $out.obtcells.txt select -list t:obt_*
        set fh [open $out.obtcells.txt]
        set found [split [string trim [read $fh]] "\n"]
        close $fh
        yosys cd $top
        foreach line $found {
            set name [lindex [split $line /] end]
            if {[regexp {^\$extract\$.*\$(\d+)$} $name -> id]} { yosys rename $name obt_x$id }
        }
        yosys cd ..
    }
}

dfflibmap -liberty $kit {*}$dont_use
opt
abc -D $::env(OBT_ABC_D) -liberty $kit {*}$dont_use
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets
opt_clean -purge
set libs [list -liberty $kit]
foreach f $::env(OBT_CELL_LIBS) { if {[string match *.lib $f]} { lappend libs -liberty $f } }
tee -o $out.stat.txt stat {*}$libs
check -assert
write_verilog -noattr -noexpr -nohex -nodec $out.v
write_json $out.json
