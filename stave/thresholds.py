# while PHI is low an output moves only between its evaluated level and VDDP, so the slew is taken
# between 45 % and 55 % of Vphi, which the levels rows keep crossed with 4 % of Vphi to spare
LOWER, MIDDLE, UPPER = 0.45, 0.5, 0.55
