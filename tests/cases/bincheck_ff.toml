# One corner for the bincheck tests: the fast, hot one, where the kit has the bad bin below.
[[corner]]
name = "ff_hot"
process = "ff"
temp = 85
