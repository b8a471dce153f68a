# Arithmetic and kept samples of the rejection study

source analysis/rejection.tcl

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 47.5 dB at 5 ps of skew; at duty 0.25, 2 tan(pi D) = 2, so 10 ps of width difference is the same
# error; 10 ps of skew is 6.02 dB worse
named_test rejection-predict-reference "5 ps of skew, or 10 ps of width at duty 0.25, predicts 47.5 dB" -body {
    list [near [rejection::predict 5.0 0.0 0.25] 47.5 1e-9] [near [rejection::predict 0.0 10.0 0.25] 47.5 1e-9] \
        [near [rejection::predict -10.0 0.0 0.25] 41.4794 1e-3]
} -result {1 1 1}

# At duty 0.2, 2 tan(0.2 pi) = 1.4531: 3 ps of width is an error of 2.0646 ps (55.18 dB), while
# 3 ps of skew is 3 ps (51.94 dB); skew and width swapped must not read alike
named_test rejection-predict-orders "3 ps of skew and 3 ps of width read apart, whichever is given first" -body {
    list [near [rejection::predict 3.0 0.0 0.2] 51.937 1e-3] [near [rejection::predict 0.0 3.0 0.2] 55.183 1e-3]
} -result {1 1}

named_test rejection-predict-none "no skew and no width difference predict no 1x term" -body {
    rejection::predict 0.0 0.0 0.2
} -result inf

named_test rejection-predict-duty "a duty of 0.5 or more fails" -body {
    list [catch {rejection::predict 1.0 1.0 0.5}] [catch {rejection::predict 1.0 1.0 0.0}]
} -result {1 1}

# 1 to 5: mean 3, sample sigma sqrt(10 / 4) = 1.58114, mean - 3 sigma = -1.74342
named_test rejection-statistic "mean - 3 sigma uses the sample sigma" -body {
    near [rejection::statistic {1 2 3 4 5}] -1.74342 1e-5
} -result 1

named_test rejection-statistic-one "one value has no statistic" -body {
    catch {rejection::statistic {40.0}}
} -result 1

named_test rejection-correlation "lists that rise together read 1, against each other -1" -body {
    list [near [rejection::correlation {1 2 3} {10 20 30}] 1.0 1e-12] [near [rejection::correlation {1 2 3} {30 20 10}] -1.0 1e-12]
} -result {1 1}

named_test rejection-correlation-flat "a list that does not vary fails" -body {
    catch {rejection::correlation {1 2 3} {5 5 5}}
} -result 1

named_test rejection-correlation-lengths "lists of unequal length fail" -body {
    list [catch {rejection::correlation {1 2 3} {1 2}}] [catch {rejection::rms {1 2 3} {1 2}}]
} -result {1 1}

named_test rejection-rms "the rms difference of {0 0} and {3 4} is 3.5355" -body {
    near [rejection::rms {0 0} {3 4}] 3.53553 1e-5
} -result 1

# With duty 0.25 and a width sigma twice the skew sigma, e = dt + j dw / 2 has two normal parts of
# 5 ps sigma, so |e| is Rayleigh of 5 ps. Then 20 log10(|e| / 5 ps) has a mean of
# 8.6859 (ln 2 - 0.5772) / 2 = 0.5035 dB and a sigma of 8.6859 pi / (2 sqrt 6) = 5.570 dB, so the
# rejection has a mean of 46.997 dB and mean - 3 sigma is 30.286 dB, which one set of 200000
# samples reads within 0.1 dB
named_test rejection-model-rayleigh "equal parts of 5 ps sigma give the Rayleigh hand value of 30.29 dB" -body {
    near [lindex [rejection::model_statistic 5.0 10.0 0.25 1 200000 2] 0] 30.286 0.1
} -result 1

named_test rejection-model-seed "the same seed draws the same sets" -body {
    expr {[rejection::model_statistic 2.5 5.0 0.22 20 40 7] eq [rejection::model_statistic 2.5 5.0 0.22 20 40 7]}
} -result 1

# At duty 0.2 a width difference weighs 1 / (2 tan(0.2 pi)) = 0.688 of a skew, so a skew sigma of
# 3 ps leaves a lower statistic than a width sigma of 3 ps, whichever is given
named_test rejection-model-orders "3 ps of skew sigma reads lower than 3 ps of width sigma" -body {
    set skew [lindex [rejection::model_statistic 3.0 0.0 0.2 200 40 11] 0]
    set width [lindex [rejection::model_statistic 0.0 3.0 0.2 200 40 11] 0]
    list [expr {$skew < $width}] [near [expr {$width - $skew}] [expr {-20.0 * log10(0.6882)}] 0.5]
} -result {1 1}

named_test rejection-model-none "no sigma at all, or no set, fails" -body {
    list [catch {rejection::model_statistic 0.0 0.0 0.2 10 40 1}] [catch {rejection::model_statistic 1.0 1.0 0.2 0 40 1}]
} -result {1 1}

# kept samples
set kept_corners {tt ss_1v10 ss_1v32 ff_1v10 ff_1v32}

proc kept_case {name text} {
    set path $::scratch/kept/$name.txt
    file mkdir [file dirname $path]
    files::write $path $text
    return $path
}

named_test rejection-kept "kept samples give their origin and 40 rows a corner" -body {
    lassign [rejection::kept tests/cases/rejection_samples.txt $kept_corners 40] origin data
    list $origin [lsort [dict keys $data]] [llength [dict get $data ff_1v32]] [dict get [lindex [dict get $data tt] 2] n]
} -result {{target {make rejection} commit abc1234} {ff_1v10 ff_1v32 ss_1v10 ss_1v32 tt} 40 3}

named_test rejection-kept-corners "kept samples of other corners fail" -body {
    set text [files::read tests/cases/rejection_samples.txt]
    set path [kept_case corners [dict set text corners [dict remove [dict get $text corners] ff_1v32]]]
    list [catch {rejection::kept $path $kept_corners 40} message] [string match "*holds the corners tt ss_1v10 ss_1v32 ff_1v10, not those of the rej1x row*" $message]
} -result {1 1}

named_test rejection-kept-count "39 kept samples at one corner fail where 40 are asked for" -body {
    set text [files::read tests/cases/rejection_samples.txt]
    dict set text corners ss_1v32 [lrange [dict get $text corners ss_1v32] 1 end]
    set path [kept_case count $text]
    list [catch {rejection::kept $path $kept_corners 40} message] $message
} -result [list 1 "$::scratch/kept/count.txt holds 39 samples at ss_1v32, not 40"]

named_test rejection-kept-garbled "a kept file that is not a dict of origin and corners fails" -body {
    set odd [kept_case odd "origin {target x commit y} corners"]
    set bare [kept_case bare "corners {tt {}}"]
    list [catch {rejection::kept $odd $kept_corners 40} message] $message [catch {rejection::kept $bare $kept_corners 40}]
} -result [list 1 "$::scratch/kept/odd.txt is not the samples file of a whole run" 1]

named_test rejection-kept-missing "a missing kept file fails" -body {
    list [catch {rejection::kept $::scratch/kept/absent.txt $kept_corners 40} message] $message
} -result [list 1 "no file $::scratch/kept/absent.txt"]
