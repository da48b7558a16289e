# The power deck's measurements on made-up supply currents with known answers

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] support.tcl]

# AVDD load in mA over the parked (0.5 to 0.7 us), dark (1.0 to 1.2 us) and
# saturated (1.2 to 1.4 us) periods, and the current pushed into VREF in uA
proc power_deck {name park dark saturated vref_ua {sel1_edge 1} {idle_ua 52}} {
    set lines [list "power measurement test $name"]
    lappend lines "VDD avdd 0 3.3" "VDDL vddl 0 1.2"
    lappend lines "VREF vref_src 0 1.5" "RVREF vref_src vref 50"
    lappend lines "VRST vrst_src 0 2.5" "RVRST vrst_src vrst 50"
    lappend lines [format "IAVDD avdd 0 PWL(0 %gm 0.45u %gm 0.46u %gm 0.95u %gm 0.96u %gm 1.2005u %gm 1.20051u %gm 1.45u %gm 1.46u 0)" \
        $park $park $park $park $dark $dark $saturated $saturated $saturated]
    lappend lines "IVDDL vddl 0 10u"
    lappend lines "VDDIDLE avdd_idle 0 3.3" [format "IIDLE avdd_idle 0 %gu" $idle_ua]
    lappend lines [format "IVREF 0 vref %gu" $vref_ua]
    lappend lines "IVRST vrst 0 1u"
    lappend lines "VSHS d_shs 0 PWL(0 0 1.5u 0 1.501u 1.2)"
    lappend lines "VSEL0 d_sel0 0 PWL(0 0 1.0u 0 1.001u 1.2 1.2u 1.2 1.201u 0)"
    if {$sel1_edge} {
        lappend lines "VSEL1 d_sel1 0 PWL(0 0 1.2u 0 1.201u 1.2 1.4u 1.2 1.401u 0)"
    } else {
        lappend lines "VSEL1 d_sel1 0 0"
    }
    lappend lines [string map {{tran 0.2n 5.8u 0 1n uic} {tran 1n 1.6u}} [tests::deck_control power.sp]] .end
    return [tests::run_deck [file join power $name] $lines]
}

# Saturated period: 1.0 mA x 3.3 V = 3.3 mW, VDDL 0.012 mW, VREF 60 uA x 1.5 V = 0.09 mW
# taken at its magnitude (a sign slip would take it off) and VRST 0.0025 mW, so 3.4045 mW.
# Leaving out VREF gives 3.3145, and doubling it 3.4945.
test power-saturated_worst {each term and the worst period} -body {
    lassign [power_deck saturated 0.8 0.9 1.0 60] code output
    list $code {*}[tests::pick $output {sat_avdd_mw sat_vref_mw sat_vrst_mw park_mw total_mw}]
} -match near -result {0 {~ 3.3 1e-4} {~ 0.09 1e-3} {~ 0.0025 1e-2} {~ 2.7445 1e-4} {~ 3.4045 1e-4}}

# The parked period draws most: 1.2 mA gives 3.96 + 0.1045 = 4.0645 mW.
test power-park_worst {the worst is taken whichever period holds it} -body {
    lassign [power_deck park 1.2 0.9 1.0 60] code output
    list $code {*}[tests::pick $output {sat_mw total_mw}]
} -match near -result {0 {~ 3.4045 1e-4} {~ 4.0645 1e-4}}

# The idle strip's 52 uA at 3.3 V is 0.0429 mW a column, so the bank adds 124 of them
# (5.3196 mW) and the logic row's 0.5 mW to the worst period's 3.4045 mW.
test power-bank {the bank's total from the idle strip, a column at a time} -body {
    lassign [power_deck bank 0.8 0.9 1.0 60] code output
    list $code {*}[tests::pick $output {idle_column_mw logic_bound_mw bank_total_mw}]
} -match near -result {0 {~ 0.0429 1e-4} {~ 0.5 1e-9} {~ 9.2241 1e-4}}

test power-bank_worst {the bank's total takes the worst period, here the parked one} -body {
    lassign [power_deck bank_park 1.2 0.9 1.0 60 1 104] code output
    list $code {*}[tests::pick $output {idle_column_mw bank_total_mw}]
} -match near -result {0 {~ 0.0858 1e-4} {~ 15.2037 1e-4}}

test power-idle_none {an idle strip that draws nothing must fail} -body {
    lassign [power_deck idle_none 0.8 0.9 1.0 60 1 0] code output
    list [expr {$code != 0}] [tests::pick $output bank_total_mw]
} -result {1 missing}

test power-missing_edge {a period whose select edge is missing must fail} -body {
    lassign [power_deck missing 0.8 0.9 1.0 60 0] code output
    list [expr {$code != 0}] [tests::pick $output total_mw]
} -result {1 missing}

cleanupTests
