# Rings without contents, at the smallest size and with unequal sides
set out $::env(ARUTILE_OUT)
ptap_ring::build bare_ptap_min width 0.5 height 0.5 folder $out
ptap_ring::build bare_ptap_5x2 width 5 height 2 folder $out
dnwell_ring::build bare_dnwell_min width 0.5 height 0.5 folder $out
dnwell_ring::build bare_dnwell_5x2 width 5 height 2 folder $out
dnwell_ring::build bare_dnwell_vsub width 2 height 2 body vsub folder $out
