# BUDGETCASE_X1 sizes for the sizing tests

[sizes]
variant = 1
