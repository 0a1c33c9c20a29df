# Converter bench figures

source [file join [file dirname [file normalize [info script]]] waveform.tcl]

namespace eval converter {}

# Compute every figure from one run's table and meta
proc converter::figures {table meta} {
    set times [waveform::column $table time]
    set vout [waveform::column $table vout]
    set vrefPin [waveform::column $table vref_pin]
    set supplyEnergy [waveform::column $table e_supply]
    set loadEnergy [waveform::column $table e_load]
    set bits {}
    foreach name {code3 code2 code1 code0} {
        lappend bits [waveform::column $table $name]
    }

    set vref [waveform::meta $meta vref]
    set period [waveform::meta $meta period]
    set release [waveform::meta $meta release]
    set threshold [waveform::meta $meta threshold]
    set from [expr {$release + [waveform::meta $meta window_start_cycle] * $period}]
    set to [expr {$release + [waveform::meta $meta window_end_cycle] * $period}]
    set widestFrom [expr {$release - [waveform::meta $meta widest_span]}]

    # Ripple now
    set ripple [waveform::peak_to_peak $times $vout $from $to]

    # Mean, kick and efficiency over the window
    set mean [waveform::mean $times $vout $from $to]
    set kickHigh [expr {[waveform::maximum $times $vrefPin $from $to] - $vref}]
    set kickLow [expr {$vref - [waveform::minimum $times $vrefPin $from $to]}]
    set drawn [waveform::increase $times $supplyEnergy $from $to]
    set delivered [waveform::increase $times $loadEnergy $from $to]
    if {$drawn <= 0} {
        error "converter: no energy drawn from the supplies in the window"
    }

    # Last code change, counted in cycles after the release of reset
    set change [waveform::last_change $times $bits $threshold $release]
    set cycles [expr {int(ceil(($change - $release) / $period - 1e-9))}]
    set lastIndex [expr {[llength $times] - 1}]

    set figures [dict create \
        ripple_mv [expr {1000.0 * $ripple}] \
        mean_error_mv [expr {1000.0 * abs($mean - $vref)}] \
        vref_kick_mv [expr {1000.0 * max($kickHigh, $kickLow)}] \
        efficiency_pct [expr {100.0 * $delivered / $drawn}] \
        cal_cycles $cycles \
        final_code [waveform::code_at_sample $bits $lastIndex $threshold]]

    # Add the widest code's figures, except in automatic mode
    # With AUTO_RANGE high the reset holds code 15 in the fine 2:1 step, which carries almost no
    # load near 0.8 V, so the window under reset says nothing about pulse density alone.
    if {[waveform::meta $meta auto_range] < 0.5} {
        set widest [waveform::peak_to_peak $times $vout $widestFrom $release]
        if {$widest <= 0} {
            error "converter: widest-code ripple is not positive"
        }

        # Check that a firing lies in the widest-code window
        # Only a firing lifts VOUT. A window without one reads the load's droop alone, which at light
        # load can be less than the calibrated ripple, so the reduction would be wrong.
        set rise [waveform::largest_rise $times $vout $widestFrom $release]
        if {$rise < 0.5 * $widest} {
            error "converter: VOUT rises by only [format %.2f [expr {1000.0 * $rise}]] mV in the widest-code window, so no firing lies in it"
        }

        # Efficiency of pulse density alone, at the widest code under reset
        set widestDrawn [waveform::increase $times $supplyEnergy $widestFrom $release]
        if {$widestDrawn <= 0} {
            error "converter: no energy drawn from the supplies at the widest code"
        }
        set widestDelivered [waveform::increase $times $loadEnergy $widestFrom $release]
        dict set figures widest_ripple_mv [expr {1000.0 * $widest}]
        dict set figures reduction_pct [expr {100.0 * (1.0 - $ripple / $widest)}]
        dict set figures widest_efficiency_pct [expr {100.0 * $widestDelivered / $widestDrawn}]
    }

    return $figures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    waveform::post converter converter::figures
}
