# Riser pad clearance

source [file join [file dirname [info script]] helpers.tcl]
source tilers/grid.tcl
source tilers/pair.tcl

# Place one box of net s
set boxes {{s 0 0 1 1}}

test riser-clear-1 {a pad 0.14 um right of another net's box is clear} -body {
    pair::clear $boxes da 1.14 0 1.5 1
} -result 1

test riser-clear-2 {a pad 0.135 um right of another net's box is not clear} -body {
    pair::clear $boxes da 1.135 0 1.5 1
} -result 0

test riser-clear-3 {a pad 0.135 um left of another net's box is not clear} -body {
    pair::clear $boxes da -0.5 0 -0.135 1
} -result 0

test riser-clear-4 {a pad 0.135 um above another net's box is not clear} -body {
    pair::clear $boxes da 0 1.135 1 1.5
} -result 0

test riser-clear-5 {a pad 0.14 um below another net's box is clear} -body {
    pair::clear $boxes da 0 -0.5 1 -0.14
} -result 1

# Magic measures a corner as a square, so two gaps under the rule fail
test riser-clear-6 {a pad 0.1 um off a corner in x and y is not clear} -body {
    pair::clear $boxes da 1.1 1.1 1.5 1.5
} -result 0

test riser-clear-7 {a pad 0.1 um off in x and 0.14 um in y is clear} -body {
    pair::clear $boxes da 1.1 1.14 1.5 1.5
} -result 1

test riser-clear-8 {a pad over a box of its own net is clear} -body {
    pair::clear $boxes s 0.2 0.2 0.6 0.6
} -result 1

test riser-clear-9 {the nearer of two boxes decides, in either order} -body {
    list [pair::clear {{s 0 0 1 1} {db 2 0 3 1}} da 1.2 0 1.9 1] \
        [pair::clear {{db 2 0 3 1} {s 0 0 1 1}} da 1.2 0 1.9 1] \
        [pair::clear {{s 0 0 1 1} {db 2 0 3 1}} da 1.2 0 1.8 1]
} -result {0 0 1}

test riser-pitch {two risers keep the metal3 spacing beside the via2 pad} -body {
    pair::riser_pitch
} -result 0.650

cleanupTests
