# spec file with the sizing targets left out
set kit ihp-sg13g2
set M 4
