#------------------------------------------------------------------------
# fo4.test  Fanout-of-four log reader
#------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/char/fo4.tcl

set good "t_fall              =  1.998e-10 targ=  1.3e-09 trig=  1.1e-09\nt_rise              =  2.134e-10 targ=  3.3e-09 trig=  3.1e-09\n"

test fo4-1.1 {both delays are read} -body {
    fo4::parse $good {t_fall t_rise}
} -result {t_fall 1.998e-10 t_rise 2.134e-10}

test fo4-1.2 {a delay missing from the log fails} -body {
    fo4::parse $good {t_fall k_fall}
} -returnCodes error -result {the log has 0 values of k_fall, not one}

test fo4-1.3 {a delay given twice fails} -body {
    fo4::parse "$good$good" {t_fall}
} -returnCodes error -result {the log has 2 values of t_fall, not one}

test fo4-1.4 {nan fails} -body {
    fo4::parse "t_fall = nan\n" {t_fall}
} -returnCodes error -result {t_fall is 'nan', which is no delay}

test fo4-1.5 {a negative delay fails} -body {
    fo4::parse "t_fall = -2e-11\n" {t_fall}
} -returnCodes error -result {t_fall is '-2e-11', which is no delay}

test fo4-1.6 {the measured stage drives four, each of which drives four} -body {
    set lines [fo4::chain t INVX1 {A Y VDD VNB VSS} hv]
    list [llength $lines] [llength [lsearch -all -regexp $lines { tc t[^c ]* }]] \
         [llength [lsearch -all -regexp $lines { td0 }]]
} -result {25 4 5}

cleanupTests
