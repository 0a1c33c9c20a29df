# apusc model characterisation and agreement

set root [pwd]
source [file join $root scripts spice_run.tcl]
source [file join $root scripts model_figures.tcl]
source [file join $root scripts comparator_figures.tcl]
source [file join $root scripts comparator_offset_figures.tcl]

set leafCells {switch_matrix comparator comparator_high comparator_select nonoverlap delay_generator bias}
set kitCells {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__buf_4}

# Output points of each range's sweep, and the point that the agreement is judged at
# Table 2 is the 2:3 ratio, which always runs in the coarse range.
set sweepPoints {0 {0.45 0.5 0.6} 1 {0.6 0.65 0.7} 2 {0.7 0.8 0.9}}
set agreementVref 0.5
set agreementLoad 100e-6

# Highest load that the fine range must carry, from the lowest input
set heavyVref 0.59
set heavyLoad 300e-6
set heavyVin 1.62

# Point of the 2:3 agreement, printed beside the judged one
# The 2:3 sweeps and their agreement run only with ratio_table = 1, as make model-params gives it.
# They take longer than the rest of the bench, and no CI row reads them.
set ratioVref 0.8
set ratioLoad 100e-6
set withRatio [expr {[info exists ::env(SIGNOFF_RATIO_TABLE)] && $::env(SIGNOFF_RATIO_TABLE) > 0.5}]

proc say {text} {
    puts $text
    flush stdout
}

# Run one bench in a folder of its own and read back its table
proc run_bench {name bench overrides} {
    global folder includes root leafCells
    set runFolder [file join $folder $name]
    file mkdir $runFolder
    spice_run::init $runFolder $root
    spice_run::deck [file join $root benches $bench] [file join $runFolder $name.sp] \
        $includes $overrides $root $leafCells
    say "running $name"
    set started [clock milliseconds]
    set log [spice_run::run $runFolder [file join $runFolder $name.sp]]
    say "  $name done in [expr {([clock milliseconds] - $started) / 1000}] s"
    return [list $runFolder $log]
}

proc read_run {runFolder stem} {
    return [list [waveform::read_table [file join $runFolder $stem.dat]] \
                 [waveform::read_meta [file join $runFolder $stem.meta]]]
}

# Hold the transistors at one code for 2 us and return their ripple in mV
proc held_ripple {name vref load code ratio} {
    lassign [run_bench $name held.sp [list vref $vref iload [format %g $load] code $code ratio $ratio]] runFolder
    lassign [read_run $runFolder held] table meta
    set times [waveform::column $table time]
    return [expr {1e3 * [waveform::peak_to_peak $times [waveform::column $table vout] \
        [waveform::meta $meta from] [waveform::meta $meta to]]}]
}

# Name each cell of the run's netlist, with how it was extracted
proc netlist_cells {netlist} {
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set cells {}
    foreach {match cell} [regexp -all -inline -line {^\* (\w.*)$} $text] {
        if {![string match "The cells of*" $cell]} {lappend cells $cell}
    }
    return [join $cells "; "]
}

# Compile the model and its run once for this corner
proc build_model {} {
    global root folder
    set binary [file join $folder model_run.vvp]
    exec iverilog -g2012 -Wall -o $binary \
        [file join $root rtl pulse_calibration.sv] \
        [file join $root model apusc_model.sv] \
        [file join $root model model_run.sv] 2>@1
    return $binary
}

proc run_model {binary params arguments} {
    set text [exec vvp -n $binary +apusc_params=$params {*}$arguments 2>@1]
    return [model_figures::model_output $text {code cal_cycles ripple_mv mean_error_mv efficiency_pct}]
}

set failed [catch {
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($variable)]} {error "model: $variable is not set"}
    }
    set folder $::env(SIGNOFF_DIR)
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    spice_run::kit_cells $kitCells [file join $folder kit_cells.spice]
    set includes [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join $folder kit_cells.spice]]

    # Comparator delay at 2 mV and its supply charge per cycle
    lassign [run_bench comparator comparator.sp {vref 0.5 cycles 24}] runFolder
    lassign [read_run $runFolder comparator] table meta
    set comparator [comparator::figures $table $meta]
    set comparatorCharge [expr {1e-6 * [dict get $comparator current_ua] * [waveform::meta $meta period]}]
    set delay [expr {1e-9 * [dict get $comparator delay_ns]}]
    say "  comparator delay [format %.3f [dict get $comparator delay_ns]] ns, [format %.2f [dict get $comparator current_ua]] uA"

    # Comparator offset from a slow ramp across VREF
    lassign [run_bench offset comparator_offset.sp {span 4m step 0.5m}] runFolder
    set offset [comparator_offset::figures {*}[read_run $runFolder comparator_offset]]
    say "  comparator offset [format %.2f [dict get $offset offset_mv]] mV"

    # Output decoupling over the output range
    lassign [run_bench decap decap.sp {}] runFolder log
    set decap [model_figures::decoupling $log]

    # Charge per firing over the codes at each output point of each table
    set sweeps {}
    foreach {table points} $sweepPoints {
        set ratio [expr {$table == 2}]
        if {$ratio && !$withRatio} {
            say "  2:3 sweeps left out, ratio_table is not 1"
            continue
        }
        set rangeBit [expr {$table >= 1}]
        set swept {}
        foreach vout $points {
            set name [expr {$ratio ? "sweep_ratio_$vout" : "sweep_${rangeBit}_$vout"}]
            lassign [run_bench $name charge_sweep.sp \
                [list vref $vout range $rangeBit ratio $ratio decision $delay]] runFolder
            set sweep [model_figures::sweep {*}[read_run $runFolder charge_sweep]]
            lappend swept $sweep
            say [format "  %s at %.2f V: code 0 %.2f pC, code 15 %.2f pC out, dump %.2f and %.2f ns" \
                [expr {$ratio ? "2:3" : "range $rangeBit"}] $vout \
                [expr {1e12 * [dict get [lindex [dict get $sweep codes] 0] q_out]}] \
                [expr {1e12 * [dict get [lindex [dict get $sweep codes] 15] q_out]}] \
                [expr {1e9 * [dict get $sweep dump_tau1]}] [expr {1e9 * [dict get $sweep dump_tau2]}]]
        }
        lappend sweeps $table $swept
    }

    # Write the parameters where the model and make map find them
    # Take the idle charge and the flying capacitance from the fine sweep at the agreement point
    set agreementSweep [lindex [dict get $sweeps 0] [lsearch -exact [dict get $sweepPoints 0] $agreementVref]]
    set idle [dict get $agreementSweep idle_vddc]
    set flying [dict get $agreementSweep flying]
    set params [dict create vin $vdd vddc $vdd comparator_delay $delay \
        comparator_offset [expr {1e-3 * [dict get $offset offset_mv]}] \
        comparator_charge $comparatorCharge \
        idle_charge $idle flying $flying decap $decap]
    set paramFile [file join $folder apusc_model.params]
    model_figures::write_params $paramFile $corner $params $sweeps [netlist_cells $::env(SIGNOFF_NETLIST)]
    set shared [file join $root build model $corner]
    file mkdir $shared
    file copy -force $paramFile [file join $shared apusc_model.params]
    say "parameters written to build/model/$corner/apusc_model.params"

    # Calibrate the model at the agreement point
    set binary [build_model]
    set model [run_model $binary $paramFile [list +vref=$agreementVref +iload=$agreementLoad]]
    set code [dict get $model code]
    say "  model: code $code, ripple [dict get $model ripple_mv] mV, settled after [dict get $model cal_cycles] cycles"

    # Hold the transistors at the model's code for 2 us
    set transistors [held_ripple held $agreementVref $agreementLoad $code 0]
    say "  transistors at code $code: ripple [format %.3f $transistors] mV"

    # Load the fine range with 300 uA at 0.59 V from the lowest input
    set heavy [run_model $binary $paramFile [list +vref=$heavyVref +iload=$heavyLoad +vin=$heavyVin]]
    say "  model at $heavyVref V, [expr {1e6 * $heavyLoad}] uA from $heavyVin V: code [dict get $heavy code], mean error [dict get $heavy mean_error_mv] mV"

    set error [model_figures::ripple_error [dict get $model ripple_mv] $transistors]
    waveform::report model_code $code
    waveform::report model_ripple_mv [dict get $model ripple_mv]
    waveform::report transistor_ripple_mv $transistors
    waveform::report ripple_error_pct $error
    waveform::report fine_heavy_code [dict get $heavy code]
    waveform::report fine_heavy_mean_error_mv [dict get $heavy mean_error_mv]
    waveform::report comparator_delay_ns [dict get $comparator delay_ns]
    waveform::report comparator_offset_mv [dict get $offset offset_mv]

    if {$withRatio} {
        # Hold the model and the transistors at the model's 2:3 code
        # The model is held too, because in 2:3 its calibration can move between two codes. It keeps
        # the low-range comparator's delay and offset, while the transistors decide with the
        # high-range comparator in 2:3.
        set ratioCalibrated [run_model $binary $paramFile [list +vref=$ratioVref +iload=$ratioLoad +ratio=1]]
        set ratioCode [dict get $ratioCalibrated code]
        say "  model in 2:3 at $ratioVref V, [expr {1e6 * $ratioLoad}] uA: code $ratioCode, ripple [dict get $ratioCalibrated ripple_mv] mV"
        set ratioModel [run_model $binary $paramFile \
            [list +vref=$ratioVref +iload=$ratioLoad +ratio=1 +held_code=$ratioCode]]
        set ratioTransistors [held_ripple held_ratio $ratioVref $ratioLoad $ratioCode 1]
        say "  2:3 held at code $ratioCode: model ripple [dict get $ratioModel ripple_mv] mV, transistors [format %.3f $ratioTransistors] mV"
        set ratioError [model_figures::ripple_error [dict get $ratioModel ripple_mv] $ratioTransistors]
        waveform::report ratio_model_code $ratioCode
        waveform::report ratio_model_ripple_mv [dict get $ratioModel ripple_mv]
        waveform::report ratio_transistor_ripple_mv $ratioTransistors
        waveform::report ratio_ripple_error_pct $ratioError
    }
} message]
if {$failed} {
    puts stderr "model: $message"
    exit 1
}
