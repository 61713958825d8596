# M of zero, which no array can hold
set M 0
