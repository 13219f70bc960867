# A small suite for the runner's own tests
test passes {expect {1 == 1} "cannot happen"}
test fails_listed {expect {1 == 2} "this case fails and is listed"}
test passes_listed {expect {2 == 2} "cannot happen"}
test clobbers_runner {set failed 99; set passed -5; set listed 7; set name other; set misses {}}
