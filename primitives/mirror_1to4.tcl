# Mirror 1:4
mirror::build mirror_1to4 ratio 1:4 width 2 length 0.5
