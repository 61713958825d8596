# M that is not a whole number
set M 2.5
