kind = "cells"
[[corner]]
name = "tt"
process = "tt"
temp = 25
