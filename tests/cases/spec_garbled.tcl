# unbalanced brace on line 3
set M 4
set temp_range {-40 125
