# Runner case with one failing test

# Equal values
test case.equal {expr {1 + 1}} 2

# Unequal values
test case.unequal {expr {1 + 1}} 3

# Listed miss
test_miss case.listed {expr {2 + 2}} 5 {arithmetic case kept as a known miss}
