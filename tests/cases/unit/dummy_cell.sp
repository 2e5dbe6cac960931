* dummy_cell: two-port stand-in for the constraint search tests
.subckt dummy_cell a b
r1 a b 1k
.ends
