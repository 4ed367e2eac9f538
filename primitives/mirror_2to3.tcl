# Mirror 2:3
mirror::build mirror_2to3 ratio 2:3 width 1 length 0.5
