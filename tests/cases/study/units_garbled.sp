* Rated domain of the mode benches, a case of the tests
.param domain_units = 5946.5
