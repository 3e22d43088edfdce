# Bias guard printed figures when the reading was missing

The benches compare the bias reference current with its nominal and print no figure outside a 30 % window.
The first version tested `if iref_error > 0.3` and printed the figures in the else branch.
A stand-in mixer with no reference device (tests/cases/benches/standin_no_reference.spice) made the reading fail, the comparison failed with it, and the bench printed a conversion gain.

The guard now sets the error to 1 before reading it and prints figures only when the error is below 0.3, so a missing reading gives no figure.
The test `test_conversion_prints_no_figure_without_the_reference_device` keeps the case.
