# spec with no M
set block bukref_bandgap
