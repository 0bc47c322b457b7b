# ----------------------------------------------------------------------
# sizing.tcl   Table 5.2 recomputed, capacitor and swing sized
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]

# ---- physical constants ------------------------------------------------
set q  1.602176634e-19
set kb 1.380649e-23

# ---- conditions of Table 5.2 -------------------------------------------
set table_t_dis  60e-6
set table_gm     1e-3
set table_gamma  0.5
set table_v_max  0.8

# ---- levels and frame timing -------------------------------------------
# t_stop is the delay from the first strobe until the exponent comparator
# ends the integration, during which 50 uA still charges the capacitor.
set v_low      0.5
set v_high     1.5
set t_fs       64e-6
set i_max      50e-6
set i_min      25e-9
set t_first    100e-9
set t_last     204.8e-6
set t_stop     2e-9
set k0_lift    0.7
set c_step     0.1e-12

# ---- BDI input -----------------------------------------------------------
# The dump node sits at V_mid, so that the common-gate drain sees only a
# small step when the current is steered.
set v_det      1.8
set i_bdi      20e-9

# ---- comparators -----------------------------------------------------------
# The mantissa comparator's bias, drawn from VDD into its IB pin only while
# it is enabled.
set i_cmp      250e-9

# ---- follower ------------------------------------------------------------
# IB_FOL, drawn from VDD_FOL into the follower's IB pin.
set i_fol      1e-6

# ---- integration capacitor units ---------------------------------------
set cint_units       16
set area_ff_per_um2  1.5
set edge_ff_per_um   0.04
set grid_um          0.005

# ---- discharge source operating point ----------------------------------
set op_vdd      2.5
set op_celsius  27
set op_device   n.xm2.nsg13_hv_nmos
set op_figures  {gm sid ids}

# ---- specification row 2 -----------------------------------------------
set ratio_limit 256

set v_sw  [expr {$v_high - $v_low}]
set v_mid [expr {($v_low + $v_high) / 2.0}]

proc fail {message} {
    puts "sizing: FAIL $message"
    exit 1
}

proc usage {} {
    puts "usage: tclsh sizing.tcl ?--check-c C? ?--table FILE? ?--corner-cap FILE?\
        ?--op-output FILE? ?--run FOLDER? ?--params FILE?"
    exit 2
}

proc read_text {path what} {
    if {![file isfile $path]} {
        fail "$what missing: $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc positive {text} {
    expr {[string is double -strict $text] && $text > 0}
}

# A value in farads, with an optional SPICE scale and unit (6.1p, 6.1pF).
proc farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 {} 1}
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnu]?)f?$} $text -> number scale]} {
        return ""
    }
    set value [expr {$number * [dict get $scales [string tolower $scale]]}]
    if {$value <= 0} {
        return ""
    }
    return $value
}

proc spice_value {value} {
    foreach {scale suffix} {1e-12 p 1e-9 n 1e-6 u 1e-3 m} {
        # A value such as 1e-6 must not read as 1000n, since 1e-9 * 1000
        # lies a rounding step above 1e-6.
        if {abs($value) < $scale * 999.9999} {
            return "[format %.6g [expr {$value / $scale}]]$suffix"
        }
    }
    return [format %.6g $value]
}

# ---- options -----------------------------------------------------------

set options [dict create \
    --check-c    {} \
    --table      [file join $root scripts table_5_2.tsv] \
    --corner-cap {} \
    --op-output  {} \
    --run        [file join $root build sizing] \
    --params     [file join $root benches params.spice]]
if {[llength $argv] % 2} {
    usage
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        usage
    }
    dict set options $name $value
}

proc kit_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the ihp-sg13g2 kit cannot be found"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2]
}

# ---- MIM corner tolerance ----------------------------------------------
# The corners scale cap_carea only, and the fixed edge term is scaled with
# it here, which overstates the spread by the edge share of the unit.

set corner_path [dict get $options --corner-cap]
if {$corner_path eq ""} {
    set corner_path [file join [kit_root] libs.tech ngspice models cornerCAP.lib]
}
set corner_text [read_text $corner_path "MIM corner file"]
set carea {}
set library {}
foreach line [split $corner_text \n] {
    if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> name]} {
        set library [string tolower $name]
    } elseif {[regexp -nocase {^\s*\.endl} $line]} {
        set library {}
    } elseif {$library ne "" && [regexp -nocase {^\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$} $line -> expression]} {
        if {![regexp {^[0-9.eE+-]+(\*[0-9.eE+-]+)*$} $expression]
                || [catch {expr [string map {* " * "} $expression]} value]
                || ![positive $value]} {
            fail "cap_carea of $library in $corner_path is not a product of numbers: $expression"
        }
        dict set carea $library $value
    }
}
foreach library {cap_typ cap_wcs cap_bcs} {
    if {![dict exists $carea $library]} {
        fail "$corner_path sets no cap_carea in $library"
    }
}
set typical [dict get $carea cap_typ]
set factor_low  [expr {min([dict get $carea cap_wcs], [dict get $carea cap_bcs]) / $typical}]
set factor_high [expr {max([dict get $carea cap_wcs], [dict get $carea cap_bcs]) / $typical}]

# ---- bounds on C ---------------------------------------------------------

set bounds [list \
    first_strobe [list above $factor_low  [expr {$i_max * ($t_first + $t_stop) / $v_sw}] \
        "50 uA must not pass V_high by the first strobe"] \
    last_strobe  [list below $factor_high [expr {$i_min * $t_last / ($v_sw / 2.0)}] \
        "25 nA must reach V_mid by the last strobe"] \
    k0_sweep     [list below $factor_high [expr {$i_max * $t_first / ($k0_lift * $v_sw)}] \
        "50 uA must lift C by 0.7 V_sw in 100 ns"]]

proc broken_bounds {capacitance} {
    global bounds
    set broken {}
    dict for {name bound} $bounds {
        lassign $bound sense factor limit
        set corner [expr {$capacitance * $factor}]
        if {$sense eq "above" ? !($corner > $limit) : !($corner <= $limit)} {
            lappend broken $name
        }
    }
    return $broken
}

proc bound_text {name capacitance} {
    global bounds
    lassign [dict get $bounds $name] sense factor limit reason
    format "%s (%s): C x %.4g = %.4f pF %s %.4f pF" $name $reason $factor \
        [expr {$capacitance * $factor * 1e12}] \
        [expr {$sense eq "above" ? "must exceed" : "must not exceed"}] [expr {$limit * 1e12}]
}

set c_least {}
set c_most {}
dict for {name bound} $bounds {
    lassign $bound sense factor limit
    set edge [expr {$limit / $factor}]
    if {$sense eq "above"} {
        set c_least [expr {$c_least eq "" ? $edge : max($c_least, $edge)}]
    } else {
        set c_most [expr {$c_most eq "" ? $edge : min($c_most, $edge)}]
    }
}

# ---- capacitor check only ------------------------------------------------

set given [dict get $options --check-c]
if {$given ne ""} {
    set capacitance [farads $given]
    if {$capacitance eq ""} {
        fail "--check-c $given is not a positive capacitance"
    }
    set broken [broken_bounds $capacitance]
    foreach name $broken {
        puts "sizing: [bound_text $name $capacitance]"
    }
    if {[llength $broken]} {
        fail "C = [spice_value $capacitance]F breaks [join $broken {, }]"
    }
    puts [format "sizing: PASS C = %sF meets first_strobe, last_strobe and k0_sweep (%.4f pF < C <= %.4f pF)" \
        [spice_value $capacitance] [expr {$c_least * 1e12}] [expr {$c_most * 1e12}]]
    exit 0
}

# ---- Table 5.2 -------------------------------------------------------------

set rows {capacitance_pf shot_mv thermal_70k_mv ratio_70k thermal_300k_mv ratio_300k}
set table_path [dict get $options --table]
set published {}
set approximate {}
set number {[0-9]*\.?[0-9]+}
foreach line [split [read_text $table_path "Table 5.2 file"] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    set fields [split $line \t]
    set row [lindex $fields 0]
    if {$row ni $rows} {
        fail "$table_path holds an unknown row: $line"
    }
    if {[dict exists $published $row]} {
        fail "$table_path holds row $row twice"
    }
    if {[llength $fields] != 5} {
        fail "$table_path row $row has [expr {[llength $fields] - 1}] entries, not 4"
    }
    set values {}
    foreach cell [lrange $fields 1 end] {
        if {[string match ratio_* $row]
                && [regexp "^($number) \\(~(\\d+) bits\\)\$" $cell -> value bits]} {
            dict set approximate $row [list [llength $values] $bits]
        } elseif {[regexp "^$number\$" $cell]} {
            set value $cell
        } else {
            fail "$table_path row $row: '$cell' is not a number"
        }
        if {![positive $value]} {
            fail "$table_path row $row: '$cell' is not a positive number"
        }
        lappend values $value
    }
    dict set published $row $values
}
foreach row $rows {
    if {![dict exists $published $row]} {
        fail "$table_path lacks row $row"
    }
}

# recomputed entries, mV
set recomputed {}
foreach picofarads [dict get $published capacitance_pf] {
    set capacitance [expr {$picofarads * 1e-12}]
    dict lappend recomputed capacitance_pf $picofarads
    dict lappend recomputed shot_mv [expr {sqrt($q * $table_v_max / $capacitance) * 1e3}]
    foreach kelvin {70 300} {
        dict lappend recomputed thermal_${kelvin}k_mv [expr {sqrt(2 * $kb * $kelvin * $table_gamma
            * $table_gm * $table_t_dis) / $capacitance * 1e3}]
    }
}

# Four ways to combine shot and thermal noise into the ratio rows, each
# tried on the recomputed and on the published noise entries.
proc ratio {combine shot thermal} {
    global table_v_max
    set noise [expr {$combine eq "sum" ? $shot + $thermal : hypot($shot, $thermal)}]
    expr {$table_v_max * 1e3 / $noise}
}

proc printed {value rule} {
    expr {$rule eq "rounded" ? round($value) : int(floor($value))}
}

set rules {}
foreach source {recomputed published} {
    foreach combine {sum rss} {
        foreach rounding {rounded truncated} {
            set counts {}
            foreach kelvin {70 300} {
                set matches 0
                foreach shot [dict get [set $source] shot_mv] thermal [dict get [set $source] thermal_${kelvin}k_mv] \
                        entry [dict get $published ratio_${kelvin}k] {
                    incr matches [expr {[printed [ratio $combine $shot $thermal] $rounding] == $entry}]
                }
                lappend counts $matches
            }
            lappend rules [list $source $combine $rounding [tcl::mathop::+ {*}$counts] {*}$counts]
        }
    }
}
set entries [expr {2 * [llength [dict get $published capacitance_pf]]}]
set followed [lsearch -all -inline -index 3 -integer $rules $entries]

# The ratio entries are recomputed the way the published ones follow, or
# as a root sum of squares where no single way fits.
set ratio_rule [lindex $followed 0]
set combine [expr {[llength $followed] == 1 ? [lindex $ratio_rule 1] : "rss"}]
foreach kelvin {70 300} {
    foreach shot [dict get $recomputed shot_mv] thermal [dict get $recomputed thermal_${kelvin}k_mv] {
        dict lappend recomputed ratio_${kelvin}k [ratio $combine $shot $thermal]
    }
}

puts "---- Table 5.2, published against equations 5.1 and 5.3 -------------"
puts [format "%-16s  %6s  %10s  %10s  %9s  %s" row C_pF published recomputed diff_% "printed digits"]
foreach row [lrange $rows 1 end] {
    foreach picofarads [dict get $published capacitance_pf] entry [dict get $published $row] \
            value [dict get $recomputed $row] {
        if {[string match ratio_* $row]} {
            if {[llength $followed] == 1} {
                set agrees [expr {[printed $value [lindex $ratio_rule 2]] == $entry}]
            } else {
                set agrees -1
            }
            set shown [format %.2f $value]
        } else {
            set decimals [string length [lindex [split $entry .] 1]]
            set agrees [expr {[format %.${decimals}f $value] == $entry}]
            set shown [format %.4f $value]
        }
        set note [lindex {"no single rule" differs agrees} [expr {$agrees + 1}]]
        puts [format "%-16s  %6s  %10s  %10s  %+9.2f  %s" $row $picofarads $entry $shown \
            [expr {($entry - $value) / $value * 100}] $note]
    }
}
dict for {row mark} $approximate {
    lassign $mark column bits
    set value [lindex [dict get $recomputed $row] $column]
    puts [format "%-16s  %6s  %10s  %10s  %9s  %s" ${row}_bits \
        [lindex [dict get $published capacitance_pf] $column] ~$bits [format %.2f [expr {log($value) / log(2)}]] \
        "" "compared only: the published figure is approximate, shown beside log2 of the recomputed ratio"]
}

set halves {}
foreach cold [dict get $published thermal_70k_mv] warm [dict get $published thermal_300k_mv] {
    lappend halves [format %.3f [expr {$cold / $warm}]]
}
puts [format "published thermal 70 K over 300 K: %s, equation 5.3 gives %.4f" \
    [join $halves {, }] [expr {sqrt(70.0 / 300.0)}]]

puts ""
puts "---- ratio rows, entries matched ------------------------------------"
set half [expr {$entries / 2}]
puts [format "%-12s  %-8s  %-10s  %5s  %5s  %5s" noise combined printed 70_K 300_K all]
foreach rule $rules {
    lassign $rule source combine rounding matches cold warm
    puts [format "%-12s  %-8s  %-10s  %5s  %5s  %5s" $source $combine $rounding \
        $cold/$half $warm/$half $matches/$entries]
}
set names {sum "the sum" rss "the root sum of squares"}
if {[llength $followed] == 1} {
    lassign $ratio_rule source combine rounding
    puts "sizing: ratio rows follow [dict get $names $combine] of the $source noise entries, $rounding"
} else {
    puts "sizing: ratio rows follow [llength $followed] of the combinations tried, not exactly one"
}

# ---- capacitor and discharge current ---------------------------------------

set chosen [expr {round(($c_least + $c_most) / 2.0 / $c_step) * $c_step}]
if {$c_most <= $c_least || [llength [broken_bounds $chosen]]} {
    fail [format "no C on the %.1f pF step meets the bounds (%.4f pF < C <= %.4f pF)" \
        [expr {$c_step * 1e12}] [expr {$c_least * 1e12}] [expr {$c_most * 1e12}]]
}
set i_dis [expr {$chosen * $v_sw / $t_fs}]

# unit side on the grid, nearest to the unit share of C
set unit_ff [expr {$chosen * 1e15 / $cint_units}]
set a $area_ff_per_um2
set b [expr {4 * $edge_ff_per_um}]
set side_exact [expr {(-$b + sqrt($b * $b + 4 * $a * $unit_ff)) / (2 * $a)}]
set best {}
foreach steps [list [expr {floor($side_exact / $grid_um)}] [expr {ceil($side_exact / $grid_um)}]] {
    set side [expr {$steps * $grid_um}]
    set miss [expr {abs($a * $side * $side + $b * $side - $unit_ff)}]
    if {$best eq "" || $miss < [lindex $best 1]} {
        set best [list $side $miss]
    }
}
set side [format %.3f [lindex $best 0]]
set side [string trimright [string trimright $side 0] .]
set unit_built [expr {$a * $side * $side + $b * $side}]

puts ""
puts "---- capacitor and swing ---------------------------------------------"
puts [format "%-34s %s" "V_low, V_mid, V_high (V)" "$v_low, $v_mid, $v_high"]
puts [format "%-34s %s" "V_sw (V)" $v_sw]
puts [format "%-34s %.4g to %.4g" "MIM corner factor on C" $factor_low $factor_high]
dict for {name bound} $bounds {
    lassign $bound sense factor limit reason
    puts [format "%-34s %s %.4f pF" "$name bound on C" [expr {$sense eq "above" ? ">" : "<="}] \
        [expr {$limit / $factor * 1e12}]]
}
puts [format "%-34s %.4f pF to %.4f pF" "allowed C" [expr {$c_least * 1e12}] [expr {$c_most * 1e12}]]
puts [format "%-34s %.1f pF" "chosen C" [expr {$chosen * 1e12}]]
puts [format "%-34s %.4f nA" "I_dis for t_fs = 64 us" [expr {$i_dis * 1e9}]]
puts [format "%-34s %d of %s um by %s um, %.2f fF each" "units" $cint_units $side $side $unit_built]
puts [format "%-34s %.2f fF" "built C" [expr {$cint_units * $unit_built}]]
puts [format "%-34s %.2f %%" "edge share of a unit" [expr {100 * $b * $side / $unit_built}]]

# ---- discharge source operating point --------------------------------------

set op_path [dict get $options --op-output]
if {$op_path ne ""} {
    set output [read_text $op_path "operating point output"]
    set source $op_path
} else {
    set run [dict get $options --run]
    file mkdir $run
    set spiceinit [file join [kit_root] libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        fail "the kit's .spiceinit is missing: $spiceinit"
    }
    file copy -force $spiceinit [file join $run .spiceinit]
    set deck [open [file join $run sizing_op.sp] w]
    puts $deck "* sizing_op   Discharge source at I_dis, output held at V_mid"
    puts $deck ".lib cornerMOShv.lib mos_tt"
    puts $deck ".temp $op_celsius"
    puts $deck "vdd  vdd 0 dc $op_vdd"
    puts $deck "iref vdd ib dc [spice_value $i_dis]"
    puts $deck "XM1 ib ib 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=2"
    puts $deck "XM2 c  ib 0 0 sg13_hv_nmos w=1u l=10u ng=1 m=2"
    puts $deck "XM3 out ib c 0 sg13_hv_nmos w=10u l=2u ng=1 m=8"
    puts $deck "vout out 0 dc $v_mid"
    puts $deck ".control"
    puts $deck "op"
    puts $deck "show $op_device : $op_figures"
    puts $deck "quit"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck

    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    set here [pwd]
    cd $run
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b sizing_op.sp 2>@1} output]
    cd $here
    set log [open [file join $run sizing_op.log] w]
    puts $log $output
    close $log
    set source [file join $run sizing_op.log]
    if {$status} {
        fail "ngspice did not finish, see $source"
    }
}

foreach line [split $output \n] {
    if {[regexp -nocase {error} $line]} {
        fail "ngspice reported: [string trim $line]"
    }
}
set start [regexp -indices -line -inline "^\\s*device\\s+[string map {. \\.} $op_device]\\s*$" $output]
if {$start eq ""} {
    fail "no device $op_device in $source"
}
set block [string range $output [lindex $start 0 1] end]
set figures {}
foreach name $op_figures {
    set found [regexp -all -inline -line "^\\s*$name\\s+(\\S+)\\s*$" $block]
    if {[llength $found] != 2} {
        fail "no single $name of $op_device in $source"
    }
    set value [lindex $found 1]
    if {![positive $value]} {
        fail "$name of $op_device in $source is not a positive number: $value"
    }
    dict set figures $name $value
}
set kelvin [expr {$op_celsius + 273.15}]
set gm [dict get $figures gm]
set sid [dict get $figures sid]
set gamma [expr {$sid / (4 * $kb * $kelvin * $gm)}]

puts ""
puts "---- discharge source XM2, tt, $op_celsius C -------------------------------------"
puts [format "%-34s %.4f nA" "drain current" [expr {[dict get $figures ids] * 1e9}]]
puts [format "%-34s %.4f uS" "g_m" [expr {$gm * 1e6}]]
puts [format "%-34s %.4e A2/Hz" "thermal noise density" $sid]
puts [format "%-34s %.4f" "gamma" $gamma]

# ---- noise of this process -------------------------------------------------

set shot [expr {sqrt($q * $v_sw / $chosen)}]
set thermal [expr {sqrt(2 * $kb * $kelvin * $gamma * $gm * $t_fs) / $chosen}]
set swing_over_noise [expr {$v_sw / hypot($shot, $thermal)}]

puts ""
puts [format "---- noise at %d C, C = %.1f pF, t_dis = t_fs ----------------------------" \
    $op_celsius [expr {$chosen * 1e12}]]
puts [format "%-34s %.4f mV" "shot noise at full swing" [expr {$shot * 1e3}]]
puts [format "%-34s %.4f mV" "thermal noise, equation 5.3" [expr {$thermal * 1e3}]]
puts [format "%-34s %.1f" "swing / noise, root sum of squares" $swing_over_noise]
if {!($swing_over_noise >= $ratio_limit)} {
    fail [format "swing/noise %.1f is below the row 2 limit of %d" $swing_over_noise $ratio_limit]
}

# ---- parameter file ----------------------------------------------------------

set values [list \
    vlow        $v_low \
    vmid        $v_mid \
    vhigh       $v_high \
    vsw         $v_sw \
    cint        [spice_value $chosen] \
    idis        [spice_value $i_dis] \
    tfs         [spice_value $t_fs] \
    cint_units  $cint_units \
    cint_w      $side \
    cint_l      $side \
    vdet        $v_det \
    vdump       $v_mid \
    ibdi        [spice_value $i_bdi] \
    ibcmp       [spice_value $i_cmp] \
    ibfol       [spice_value $i_fol]]
set params_path [dict get $options --params]
file mkdir [file dirname $params_path]
set channel [open $params_path w]
puts $channel "* Generated by scripts/sizing.tcl (make sizing), must not be edited"
puts $channel "* ----------------------------------------------------------------------"
puts $channel "* params.spice   Levels, capacitor, discharge and biases"
puts $channel "* ----------------------------------------------------------------------"
puts $channel ""
puts $channel "* ---- levels, V"
foreach name {vlow vmid vhigh vsw} {
    puts $channel [format ".param %-11s = %s" $name [dict get $values $name]]
}
puts $channel ""
puts $channel "* ---- capacitor and discharge"
foreach name {cint idis tfs} {
    puts $channel [format ".param %-11s = %s" $name [dict get $values $name]]
}
puts $channel ""
puts $channel "* ---- capacitor units, um"
foreach name {cint_units cint_w cint_l} {
    puts $channel [format ".param %-11s = %s" $name [dict get $values $name]]
}
puts $channel ""
puts $channel "* ---- BDI input"
foreach name {vdet vdump ibdi} {
    puts $channel [format ".param %-11s = %s" $name [dict get $values $name]]
}
puts $channel ""
puts $channel "* ---- comparators"
puts $channel [format ".param %-11s = %s" ibcmp [dict get $values ibcmp]]
puts $channel ""
puts $channel "* ---- follower"
puts $channel [format ".param %-11s = %s" ibfol [dict get $values ibfol]]
close $channel

puts ""
puts [format "sizing: PASS C = %sF, V_sw = %s V, I_dis = %sA, g_m = %.4g uS, gamma = %.3f, swing/noise = %.1f, wrote %s" \
    [spice_value $chosen] $v_sw [spice_value $i_dis] [expr {$gm * 1e6}] $gamma $swing_over_noise $params_path]
