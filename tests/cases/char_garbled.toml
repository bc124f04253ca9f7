[grid]
transitions = [0.01, 0.0231
loads = 7
