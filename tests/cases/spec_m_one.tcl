set M 1
