* Rated domain of the mode benches, a case of the tests
.param units = 5946
