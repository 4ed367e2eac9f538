# Mirror 1:1, two units a side so that it can be common centroid
mirror::build mirror_1to1 ratio 2:2 width 2 length 0.5
