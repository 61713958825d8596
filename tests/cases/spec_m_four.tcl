set M 4
