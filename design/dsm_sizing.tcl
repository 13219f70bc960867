#!/usr/bin/env tclsh
# Modulator hand analysis: tclsh design/dsm_sizing.tcl ?-op FILE? ?-cin F? ?-cout F? ?-comparator F?
#   ?-cc F? ?-tail A? ?-second A? ?-gm_id 1/V?
# The ideal loop's bit stream: tclsh design/dsm_sizing.tcl -bits FILE ?-periods N? ?-cycles K?

namespace eval dsm {
    variable boltzmann 1.380649e-23
    variable pi [expr {acos(-1)}]

    # Loop
    variable clock_hz 26e6
    variable osr 130
    variable vcm 0.9
    variable reference 0.4
    variable amplitude 0.2
    variable a1 0.25
    variable a2 0.5
    variable b2 0.25

    # Ideal loop runs: a coherent sine on each of these DFT bins (1.587 kHz apart). One run's
    # SQNR scatters by +/- 2 dB with the input bin, so SQNR is the mean of the noise over all.
    variable length 16384
    variable warmup 256
    variable signal_bins {5 7 11 13 17 23 31 47}

    # Comparator dead zones to try, volts at the second integrator's output
    variable dead_zones {0.001 0.003 0.01}

    # Capacitors in 11 um cap_mim_m3_1 units. Kit model ca x (side + dw)^2 with sw_cap_mim_ca
    # (fF/um2) and sw_cap_mim_dw (um) from libs.tech/combined/continuous/parameters_cap_*.spice.
    variable side 11.0
    variable mim_corners {typical {2.00 0.150} high {2.23 0.245} low {1.78 0.055}}
    variable units {Cs1 4 Ci1 16 Cs2 2 Cd2 1 Ci2 4}

    # Settling window: half a period less non-overlap, to 0.1 %
    variable settle_window 17e-9
    variable epsilon 1e-3

    # Corners as in signoff/dsm.limits.toml; settling and swing are set at ss
    variable corners {tt {vdd 1.8 temp 27 caps typical} ss {vdd 1.62 temp 125 caps high}}
    variable limits {settle_ns 17.0 swing_v 0.40 gain_db 50.0}

    # OTA as designed, at ss; capacitors in F, currents in A
    variable ota_defaults {-cin 0.1e-12 -cout 0.15e-12 -comparator 0.05e-12 -cc 0.59e-12 -tail 80e-6 -second 480e-6 -gm_id 14.0}

    # Devices that -op must hold: input pair, load mirror, second stage, its sink
    variable op_devices {M1 M2 M3 M4 M6 M7}

    # Capacitors

    proc unit_farad {corner} {
        variable side
        variable mim_corners
        if {![dict exists $mim_corners $corner]} {
            error "dsm_sizing: no capacitor corner $corner; there are [dict keys $mim_corners]"
        }
        lassign [dict get $mim_corners $corner] area_ff grow_um
        return [expr {$area_ff * ($side + $grow_um) ** 2 * 1e-15}]
    }

    proc capacitors {corner} {
        variable units
        set unit [unit_farad $corner]
        set result {}
        dict for {name count} $units {
            dict set result $name [expr {$count * $unit}]
        }
        return $result
    }

    # kT/C noise

    proc kelvin {celsius} {
        expr {$celsius + 273.15}
    }

    # In-band share of white noise shaped by |1 - z^-1|^2, closed form:
    # (1/pi) x integral of 2 - 2 cos w over 0 to pi/OSR
    proc shaped_fraction {osr} {
        variable pi
        set edge [expr {$pi / $osr}]
        expr {2.0 / $pi * ($edge - sin($edge))}
    }

    # In-band input-referred noise (V^2) of each integrator. The second's charge noise is
    # referred to the first's output through Cs2, then to the input through a1 z^-1/(1 - z^-1).
    proc ktc_noise {caps celsius osr a1} {
        variable boltzmann
        set kt [expr {$boltzmann * [kelvin $celsius]}]
        dict with caps {}
        set first [expr {2 * $kt / $Cs1 / $osr}]
        set at_output [expr {2 * $kt * ($Cs2 + $Cd2) / ($Cs2 * $Cs2)}]
        set second [expr {$at_output * [shaped_fraction $osr] / ($a1 * $a1)}]
        dict create first $first second $second total [expr {$first + $second}]
    }

    proc snr_db {amplitude noise} {
        expr {10 * log10($amplitude * $amplitude / 2.0 / $noise)}
    }

    # Sum of noise powers given as SNR in dB
    proc combine_db {args} {
        set sum 0.0
        foreach value $args {
            set sum [expr {$sum + 10 ** (-$value / 10.0)}]
        }
        expr {-10 * log10($sum)}
    }

    # Ideal loop

    proc ideal_coefficients {} {
        variable a1
        variable a2
        variable b2
        dict create p1 1.0 g1 $a1 p2 1.0 g2 $a2 d2 $b2
    }

    # Both integrators with an OTA of DC gain A, from charge conservation at the virtual ground
    # in the integrating phase. The pole moves in by about Cs/(A Ci) and the gain drops by
    # about 1/(A beta).
    proc finite_coefficients {caps cin gain} {
        dict with caps {}
        set first [expr {$Ci1 + ($Ci1 + $cin + $Cs1) / $gain}]
        set second [expr {$Ci2 + ($Ci2 + $cin + $Cs2 + $Cd2) / $gain}]
        dict create \
            p1 [expr {($Ci1 + ($Ci1 + $cin) / $gain) / $first}] g1 [expr {$Cs1 / $first}] \
            p2 [expr {($Ci2 + ($Ci2 + $cin) / $gain) / $second}] g2 [expr {$Cs2 / $second}] \
            d2 [expr {$Cd2 / $second}]
    }

    # Runs the loop on amplitude x sin(2 pi bin n / length) + offset, volts from VCM. A
    # comparator that has not decided by the latch keeps its last decision, so inputs within
    # dead of zero repeat the previous bit. Returns the kept bits, each integrator's extremes
    # and its largest step in one period.
    proc run_loop {coefficients amplitude bin {offset 0.0} {dead 0.0}} {
        variable length
        variable warmup
        variable reference
        variable pi
        dict with coefficients {}
        set y1 0.0
        set y2 0.0
        set bits {}
        set v $reference
        set high1 0.0
        set low1 0.0
        set high2 0.0
        set low2 0.0
        set step1 0.0
        set step2 0.0
        for {set n -$warmup} {$n < $length} {incr n} {
            set u [expr {$offset + $amplitude * sin(2 * $pi * $bin * $n / $length)}]
            if {abs($y2) >= $dead} {
                set v [expr {$y2 >= 0 ? $reference : -$reference}]
            }
            set next1 [expr {$p1 * $y1 + $g1 * ($u - $v)}]
            set next2 [expr {$p2 * $y2 + $g2 * $y1 - $d2 * $v}]
            if {$n >= 0} {
                lappend bits $v
                set high1 [expr {max($high1, $next1)}]
                set low1 [expr {min($low1, $next1)}]
                set high2 [expr {max($high2, $next2)}]
                set low2 [expr {min($low2, $next2)}]
                set step1 [expr {max($step1, abs($next1 - $y1))}]
                set step2 [expr {max($step2, abs($next2 - $y2))}]
            }
            set y1 $next1
            set y2 $next2
        }
        dict create bits $bits high1 $high1 low1 $low1 high2 $high2 low2 $low2 \
            peak1 [expr {max($high1, -$low1)}] peak2 [expr {max($high2, -$low2)}] \
            step1 $step1 step2 $step2
    }

    proc mean {values} {
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        expr {$sum / [llength $values]}
    }

    # SNR in dB of the mean noise power of several runs
    proc average_db {values} {
        expr {-10 * log10([mean [lmap value $values {expr {10 ** (-$value / 10.0)}}]])}
    }

    proc loop_sqnr {coefficients amplitude bins osr {dead 0.0}} {
        set each {}
        foreach bin $bins {
            lappend each [band_sndr [dict get [run_loop $coefficients $amplitude $bin 0.0 $dead] bits] $bin $osr]
        }
        average_db $each
    }

    # In-band SNDR of a bit stream, Hann window, Goertzel on each band bin. The signal is its bin
    # +/- 2; bins 0 to 2 hold the window's DC and are dropped. The remaining noise bins are
    # scaled up to the whole band so that the dropped ones count as average.
    proc band_sndr {bits bin osr} {
        variable pi
        set count [llength $bits]
        set windowed {}
        set n 0
        foreach bit $bits {
            lappend windowed [expr {$bit * 0.5 * (1 - cos(2 * $pi * $n / $count))}]
            incr n
        }
        set top [expr {int($count / (2.0 * $osr))}]
        if {$bin <= 4 || $bin + 2 > $top} {
            error "dsm_sizing: signal bin $bin is not inside the band's bins 5 to [expr {$top - 2}]"
        }
        set signal 0.0
        set noise 0.0
        set noise_bins 0
        for {set k 3} {$k <= $top} {incr k} {
            set factor [expr {2 * cos(2 * $pi * $k / $count)}]
            set s1 0.0
            set s2 0.0
            foreach x $windowed {
                set s0 [expr {$x + $factor * $s1 - $s2}]
                set s2 $s1
                set s1 $s0
            }
            set power [expr {$s1 * $s1 + $s2 * $s2 - $factor * $s1 * $s2}]
            if {abs($k - $bin) <= 2} {
                set signal [expr {$signal + $power}]
            } else {
                set noise [expr {$noise + $power}]
                incr noise_bins
            }
        }
        expr {10 * log10($signal / ($noise * $top / $noise_bins))}
    }

    # Feedback factor and load

    # Each integrator's OTA in the integrating phase (2) and the holding phase (1), where the
    # first drives Cs2 and the second the comparator
    proc phases {caps cin cout comparator} {
        dict with caps {}
        set first_in [expr {$Cs1 + $cin}]
        set second_in [expr {$Cs2 + $Cd2 + $cin}]
        dict create \
            first,integrating [list [expr {$Ci1 / ($Ci1 + $first_in)}] \
                                   [expr {$cout + $Ci1 * $first_in / ($Ci1 + $first_in)}]] \
            first,holding [list [expr {$Ci1 / ($Ci1 + $cin)}] \
                               [expr {$cout + $Cs2 + $Ci1 * $cin / ($Ci1 + $cin)}]] \
            second,integrating [list [expr {$Ci2 / ($Ci2 + $second_in)}] \
                                    [expr {$cout + $Ci2 * $second_in / ($Ci2 + $second_in)}]] \
            second,holding [list [expr {$Ci2 / ($Ci2 + $cin)}] \
                                [expr {$cout + $comparator + $Ci2 * $cin / ($Ci2 + $cin)}]]
    }

    # Settling

    # Time to settle a step to within epsilon with time constant tau, slewing first at slew V/s
    # while the linear response would be faster; slew "" is a pure single pole
    proc settle_time {step tau slew epsilon} {
        if {$slew eq "" || $step / $tau <= $slew} {
            return [expr {$tau * log(1.0 / $epsilon)}]
        }
        if {$slew * $tau <= $epsilon * $step} {
            return [expr {(1 - $epsilon) * $step / $slew}]
        }
        expr {$step / $slew - $tau + $tau * log($slew * $tau / ($epsilon * $step))}
    }

    # Longest tau that settles within window, or "" when slewing alone takes longer
    proc tau_needed {window step slew epsilon} {
        if {$slew ne "" && (1 - $epsilon) * $step / $slew >= $window} {
            return ""
        }
        set low 0.0
        set high [expr {$window / log(1.0 / $epsilon)}]
        for {set i 0} {$i < 80} {incr i} {
            set middle [expr {($low + $high) / 2}]
            if {[settle_time $step $middle $slew $epsilon] > $window} {
                set high $middle
            } else {
                set low $middle
            }
        }
        return $low
    }

    # Two-stage Miller OTA, single pole at gm1 / Cc
    proc ota {gm_id tail second cc load} {
        variable pi
        set gm [expr {$gm_id * $tail / 2.0}]
        set internal [expr {$tail / $cc}]
        set output [expr {$second / ($cc + $load)}]
        dict create gm $gm fu [expr {$gm / (2 * $pi * $cc)}] internal_slew $internal \
            output_slew $output slew [expr {min($internal, $output)}]
    }

    proc predicted_settle {ota beta step epsilon} {
        variable pi
        set tau [expr {1.0 / (2 * $pi * $beta * [dict get $ota fu])}]
        settle_time $step $tau [dict get $ota slew] $epsilon
    }

    # Operating points

    proc read_op {path} {
        variable op_devices
        if {![file readable $path]} {
            error "dsm_sizing: operating-point file $path cannot be read"
        }
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        set devices {}
        set number 0
        foreach line $lines {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {$fields eq "" || [string index [lindex $fields 0] 0] eq "#"} {
                continue
            }
            if {[llength $fields] != 4} {
                error "dsm_sizing: $path line $number has [llength $fields] fields, not NAME gm gds id: $line"
            }
            lassign $fields name gm gds id
            foreach label {gm gds id} value [list $gm $gds $id] {
                if {![string is double -strict $value]} {
                    error "dsm_sizing: $path line $number: $label of $name is not a number: $value"
                }
                if {$value <= 0} {
                    error "dsm_sizing: $path line $number: $label of $name must be above 0: $value"
                }
            }
            if {[dict exists $devices $name]} {
                error "dsm_sizing: $path line $number: $name given twice"
            }
            dict set devices $name [dict create gm $gm gds $gds id $id]
        }
        foreach name $op_devices {
            if {![dict exists $devices $name]} {
                error "dsm_sizing: $path has no line for $name"
            }
        }
        return $devices
    }

    proc dc_gain {devices} {
        set first [expr {[dict get $devices M1 gm] / ([dict get $devices M2 gds] + [dict get $devices M4 gds])}]
        set second [expr {[dict get $devices M6 gm] / ([dict get $devices M6 gds] + [dict get $devices M7 gds])}]
        list $first $second [expr {$first * $second}]
    }

    # Limits

    # Figures: settle_first_ns, settle_second_ns, swing_v, gain_db; an absent one is not judged
    proc judge {figures} {
        variable limits
        set misses {}
        foreach {name label} {settle_first_ns "first integrator settles in" settle_second_ns "second integrator settles in"} {
            if {![dict exists $figures $name]} {
                continue
            }
            set value [dict get $figures $name]
            if {$value > [dict get $limits settle_ns]} {
                lappend misses [format "%s %.2f ns, over %.1f ns" $label $value [dict get $limits settle_ns]]
            }
        }
        if {[dict exists $figures swing_v] && [dict get $figures swing_v] > [dict get $limits swing_v]} {
            lappend misses [format "integrator swing %.3f V, over %.2f V" [dict get $figures swing_v] [dict get $limits swing_v]]
        }
        if {[dict exists $figures gain_db] && [dict get $figures gain_db] < [dict get $limits gain_db]} {
            lappend misses [format "OTA DC gain %.2f dB, under %.1f dB" [dict get $figures gain_db] [dict get $limits gain_db]]
        }
        return $misses
    }

    # Report

    proc read_options {arguments} {
        variable ota_defaults
        set options [dict merge $ota_defaults {-op {} -bits {} -periods 4096 -cycles 5}]
        if {[llength $arguments] % 2} {
            error "dsm_sizing: options come in pairs: $arguments"
        }
        set given {}
        foreach {key value} $arguments {
            if {![dict exists $options $key]} {
                error "dsm_sizing: unknown option $key; there are [dict keys $options]"
            }
            if {$key in {-op -bits} && $value eq ""} {
                error "dsm_sizing: $key needs a file name"
            }
            if {$key in {-periods -cycles}} {
                if {![string is integer -strict $value] || $value <= 0} {
                    error "dsm_sizing: $key must be a whole number above 0: $value"
                }
            } elseif {$key ni {-op -bits} && (![string is double -strict $value] || $value <= 0)} {
                error "dsm_sizing: $key must be a number above 0, in SI units: $value"
            }
            dict set options $key $value
            lappend given $key
        }
        if {[dict get $options -bits] eq "" && ("-periods" in $given || "-cycles" in $given)} {
            error "dsm_sizing: -periods and -cycles go with -bits"
        }
        if {[dict get $options -bits] ne "" && [dict get $options -op] ne ""} {
            error "dsm_sizing: -bits and -op are separate runs"
        }
        return $options
    }

    # The ideal loop's bits at -6 dBFS in the sndr bench's format, one line a period with its
    # time counted from the start of the run (warmup included), 1 for +VREF and 0 for -VREF
    proc write_bits {path periods cycles} {
        variable length
        variable warmup
        variable amplitude
        variable osr
        variable clock_hz
        set saved $length
        set length $periods
        try {
            set run [run_loop [ideal_coefficients] $amplitude $cycles]
        } finally {
            set length $saved
        }
        set sqnr [band_sndr [dict get $run bits] $cycles $osr]

        set lines {}
        set n $warmup
        foreach v [dict get $run bits] {
            lappend lines [format " %.14e  %.15e" [expr {$n / $clock_hz}] [expr {$v > 0 ? 1.0 : 0.0}]]
            incr n
        }
        if {[catch {
            set handle [open $path w]
            puts $handle [join $lines \n]
            close $handle
        } message]} {
            error "dsm_sizing: cannot write $path: $message"
        }
        dict create ideal_sqnr_db $sqnr ideal_swing1_v [dict get $run peak1] ideal_swing2_v [dict get $run peak2]
    }

    proc report_op {path} {
        variable limits
        set devices [read_op $path]
        lassign [dc_gain $devices] first second gain
        puts "operating points from $path"
        puts [format "%-6s %12s %12s %12s" device gm_S gds_S id_A]
        dict for {name values} $devices {
            puts [format "%-6s %12.4e %12.4e %12.4e" $name [dict get $values gm] [dict get $values gds] [dict get $values id]]
        }
        set db [expr {20 * log10($gain)}]
        puts [format "\nfirst stage  gm1 / (gds2 + gds4)  %10.1f V/V  %6.2f dB" $first [expr {20 * log10($first)}]]
        puts [format "second stage gm6 / (gds6 + gds7)  %10.1f V/V  %6.2f dB" $second [expr {20 * log10($second)}]]
        puts [format "DC gain                           %10.1f V/V  %6.2f dB (row %.0f dB)" $gain $db [dict get $limits gain_db]]
        return [dict create gain_db $db]
    }

    proc main {arguments} {
        variable clock_hz
        variable osr
        variable vcm
        variable reference
        variable amplitude
        variable a1
        variable units
        variable side
        variable corners
        variable settle_window
        variable epsilon
        variable signal_bins
        variable dead_zones
        variable length
        variable warmup
        variable limits
        variable pi

        if {[catch {read_options $arguments} options]} {
            puts stderr $options
            return 2
        }
        if {[dict get $options -bits] ne ""} {
            if {[catch {write_bits [dict get $options -bits] [dict get $options -periods] [dict get $options -cycles]} figures]} {
                puts stderr $figures
                return 2
            }
            dict for {name value} $figures {
                puts [format "%s = %.4f" $name $value]
            }
            return 0
        }
        if {[dict get $options -op] ne ""} {
            if {[catch {report_op [dict get $options -op]} figures]} {
                puts stderr $figures
                return 2
            }
            set misses [judge $figures]
            foreach miss $misses {
                puts "FAIL $miss"
            }
            if {$misses eq ""} {
                puts [format "meets the %.0f dB row" [dict get $limits gain_db]]
            }
            return [expr {$misses ne ""}]
        }
        set cin [dict get $options -cin]
        set cout [dict get $options -cout]
        set comparator [dict get $options -comparator]

        set band [expr {$clock_hz / (2.0 * $osr)}]
        set half [expr {0.5 / $clock_hz}]
        puts [format "second-order single-bit modulator, fs %.1f MHz, OSR %d, band %.1f kHz" \
            [expr {$clock_hz / 1e6}] $osr [expr {$band / 1e3}]]
        puts [format "VCM %.2f V, references +/- %.2f V, -6 dBFS input %.3f V amplitude" $vcm $reference $amplitude]
        puts [format "half period %.2f ns, settling window %.1f ns to %.1f %%" \
            [expr {$half * 1e9}] [expr {$settle_window * 1e9}] [expr {$epsilon * 100}]]

        # Capacitors
        set typical [capacitors typical]
        set slow [capacitors [dict get $corners ss caps]]
        puts "\ncapacitors, [format %.1f $side] um cap_mim_m3_1 units"
        set header [format "%-8s %8s" corner unit_fF]
        dict for {name count} $units {
            append header [format " %8s" "${name}_pF"]
        }
        puts $header
        foreach corner {typical high low} {
            set caps [capacitors $corner]
            set line [format "%-8s %8.1f" $corner [expr {[unit_farad $corner] * 1e15}]]
            dict for {name value} $caps {
                append line [format " %8.3f" [expr {$value * 1e12}]]
            }
            puts "$line[expr {$corner eq [dict get $corners ss caps] ? "  <- ss" : ""}]"
        }

        # Ideal loop
        set ideal [ideal_coefficients]
        puts [format "\nideal loop, %d samples after %d, -6 dBFS sine on one bin, Hann window, tones counted as noise" \
            $length $warmup]
        puts [format "%8s %10s %8s %8s %8s %8s %8s" bin input_kHz peak1_V peak2_V step1_V step2_V sqnr_dB]
        set worst1 0.0
        set worst2 0.0
        set largest_step1 0.0
        set largest_step2 0.0
        set each {}
        foreach bin $signal_bins {
            set run [run_loop $ideal $amplitude $bin]
            lappend each [band_sndr [dict get $run bits] $bin $osr]
            foreach {name value} {worst1 peak1 worst2 peak2 largest_step1 step1 largest_step2 step2} {
                set $name [expr {max([set $name], [dict get $run $value])}]
            }
            puts [format "%8d %10.2f %8.3f %8.3f %8.3f %8.3f %8.2f" $bin [expr {$bin * $clock_hz / $length / 1e3}] \
                [dict get $run peak1] [dict get $run peak2] [dict get $run step1] [dict get $run step2] [lindex $each end]]
        }
        set sqnr [average_db $each]
        puts [format "SQNR over these bins %.2f dB" $sqnr]
        set vdd [dict get $corners ss vdd]
        puts [format "output range at %.2f V, worst of these inputs:" $vdd]
        foreach {label peak} [list first $worst1 second $worst2] {
            puts [format "  %-6s integrator %.3f to %.3f V, %.3f V above ground and %.3f V below VDD" $label \
                [expr {$vcm - $peak}] [expr {$vcm + $peak}] [expr {$vcm - $peak}] [expr {$vdd - $vcm - $peak}]]
        }

        # Comparator that keeps its last decision on small inputs
        puts "\ncomparator dead zone: inputs within it repeat the last decision, same bins"
        puts [format "%10s %8s" dead_mV sqnr_dB]
        foreach dead $dead_zones {
            puts [format "%10.1f %8.2f" [expr {$dead * 1e3}] [loop_sqnr $ideal $amplitude $signal_bins $osr $dead]]
        }

        # kT/C
        set fraction [shaped_fraction $osr]
        puts [format "\nkT/C noise in band, input-referred; second integrator shaped by the closed form (2/pi)(wb - sin wb) = %.4e" $fraction]
        puts [format "%-8s %6s %12s %12s %12s %9s %9s %9s" caps temp_C first_uV second_uV total_uV first_dB total_dB with_q_dB]
        set tt_celsius [dict get $corners tt temp]
        set ss_celsius [dict get $corners ss temp]
        foreach {corner celsius} [list [dict get $corners tt caps] $tt_celsius typical $ss_celsius \
                                      [dict get $corners ss caps] $ss_celsius] {
            set noise [ktc_noise [capacitors $corner] $celsius $osr $a1]
            set first_db [snr_db $amplitude [dict get $noise first]]
            set total_db [snr_db $amplitude [dict get $noise total]]
            puts [format "%-8s %6d %12.3f %12.5f %12.3f %9.2f %9.2f %9.2f" $corner $celsius \
                [expr {sqrt([dict get $noise first]) * 1e6}] [expr {sqrt([dict get $noise second]) * 1e6}] \
                [expr {sqrt([dict get $noise total]) * 1e6}] $first_db $total_db [combine_db $total_db $sqnr]]
        }
        puts [format "  SNR against a %.3f V sine; with_q adds the ideal loop's %.2f dB SQNR; OTA noise is not counted" $amplitude $sqnr]

        # Feedback factor and load
        puts [format "\nfeedback factor and load, Cin %.3f pF, Cout %.3f pF, comparator %.3f pF" \
            [expr {$cin * 1e12}] [expr {$cout * 1e12}] [expr {$comparator * 1e12}]]
        puts [format "%-8s %-20s %8s %8s %8s %8s" integrator phase beta load_pF beta_ss load_ss_pF]
        set drawn [phases $typical $cin $cout $comparator]
        set at_ss [phases $slow $cin $cout $comparator]
        foreach key {first,integrating first,holding second,integrating second,holding} {
            lassign [split $key ,] integrator phase
            set label [expr {$phase eq "integrating" ? "2, integrating" : "1, holding"}]
            puts [format "%-8s %-20s %8.4f %8.4f %8.4f %8.4f" $integrator $label \
                [lindex [dict get $drawn $key] 0] [expr {[lindex [dict get $drawn $key] 1] * 1e12}] \
                [lindex [dict get $at_ss $key] 0] [expr {[lindex [dict get $at_ss $key] 1] * 1e12}]]
        }

        # Settling requirement
        lassign [dict get $at_ss first,integrating] beta load
        set step_full [expr {$a1 * 2 * $reference}]
        set step_signal [expr {$a1 * ($amplitude + $reference)}]
        puts [format "\nsettling at ss, first integrator, phase 2 (beta %.4f, load %.3f pF)" $beta [expr {$load * 1e12}]]
        puts [format "  largest step: %.3f V at -6 dBFS, %.3f V at full scale (ideal loop %.3f V); %.3f V used" \
            $step_signal $step_full $largest_step1 $step_full]
        puts [format "%10s %10s %12s %10s" slew_V_us tau_ns beta_fu_MHz fu_MHz]
        foreach slew {{} 160e6 80e6 60e6 40e6 30e6 20e6 15e6} {
            set tau [tau_needed $settle_window $step_full $slew $epsilon]
            set label [expr {$slew eq "" ? "none" : [format %.0f [expr {$slew / 1e6}]]}]
            if {$tau eq ""} {
                puts [format "%10s %10s %12s %10s  slewing alone takes %.1f ns" $label - - - \
                    [expr {(1 - $epsilon) * $step_full / $slew * 1e9}]]
                continue
            }
            set needed [expr {1.0 / (2 * $pi * $tau)}]
            puts [format "%10s %10.3f %12.1f %10.1f" $label [expr {$tau * 1e9}] [expr {$needed / 1e6}] \
                [expr {$needed / $beta / 1e6}]]
        }

        # DC gain needed
        set thumb [expr {$osr / $pi}]
        puts [format "\nDC gain: rule of thumb A > OSR/pi = %.1f V/V (%.1f dB), row %.0f dB" \
            $thumb [expr {20 * log10($thumb)}] [dict get $limits gain_db]]
        puts [format "%10s %8s %12s %12s %12s %10s" A_V_V A_dB 1/(A_beta) pole_leak gain_error SQNR_dB]
        foreach gain [list $thumb [expr {10 ** ([dict get $limits gain_db] / 20.0)}]] {
            set leaky [finite_coefficients $slow $cin $gain]
            set leak_sqnr [loop_sqnr $leaky $amplitude $signal_bins $osr]
            puts [format "%10.1f %8.1f %12.3e %12.3e %12.3e %10.2f" $gain [expr {20 * log10($gain)}] \
                [expr {1.0 / ($gain * $beta)}] [expr {1 - [dict get $leaky p1]}] \
                [expr {1 - [dict get $leaky g1] / $a1}] $leak_sqnr]
        }
        puts "  pole leak and gain error of the first integrator, exact from its charge; SQNR with both integrators leaky, same bins"

        # OTA as designed
        set gm_id [dict get $options -gm_id]
        set tail [dict get $options -tail]
        set second [dict get $options -second]
        set cc [dict get $options -cc]
        set amplifier [ota $gm_id $tail $second $cc $load]
        puts [format "\nOTA at ss: gm/Id %.1f 1/V, tail %.1f uA, second stage %.1f uA, Cc %.3f pF" \
            $gm_id [expr {$tail * 1e6}] [expr {$second * 1e6}] [expr {$cc * 1e12}]]
        puts [format "  gm1 %.1f uS, fu %.1f MHz, internal slew %.1f V/us, output slew %.1f V/us" \
            [expr {[dict get $amplifier gm] * 1e6}] [expr {[dict get $amplifier fu] / 1e6}] \
            [expr {[dict get $amplifier internal_slew] / 1e6}] [expr {[dict get $amplifier output_slew] / 1e6}]]
        set figures [dict create swing_v [expr {max($worst1, $worst2)}]]
        puts [format "%-8s %8s %8s %10s %10s %10s" integrator beta load_pF step_V tau_ns settle_ns]
        foreach {integrator step name} [list first $step_full settle_first_ns second $largest_step2 settle_second_ns] {
            lassign [dict get $at_ss $integrator,integrating] phase_beta phase_load
            set phase_ota [ota $gm_id $tail $second $cc $phase_load]
            set tau [expr {1.0 / (2 * $pi * $phase_beta * [dict get $phase_ota fu])}]
            set time [expr {[predicted_settle $phase_ota $phase_beta $step $epsilon] * 1e9}]
            dict set figures $name $time
            puts [format "%-8s %8.4f %8.3f %10.3f %10.3f %10.2f" $integrator $phase_beta \
                [expr {$phase_load * 1e12}] $step [expr {$tau * 1e9}] $time]
        }
        puts "  single pole at gm1/Cc with slewing; the second pole and phase margin are left to the OTA bench"

        set misses [judge $figures]
        puts ""
        if {$misses ne ""} {
            foreach miss $misses {
                puts "FAIL $miss"
            }
            return 1
        }
        puts [format "meets %.0f ns settling and %.2f V swing; DC gain is judged with -op" \
            [dict get $limits settle_ns] [dict get $limits swing_v]]
        return 0
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [dsm::main $argv]
}
