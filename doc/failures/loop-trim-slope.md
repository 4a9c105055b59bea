# Settling run: the trim aimed at the range, the fit reads the slope

## Seen
With the DTC on its own reference the settling run at ss trimmed to gain 137, whose code 0 to 511
range was 1351.3 ps against the 1353.7 ps target (-0.18 %, inside the search's 0.3 %), and the fit
read a range error of -0.516 %, outside the ±0.5 % row. At tt the trim at +0.16 % read -0.075 %.
Earlier sign-offs showed the same gap of about -0.2 to -0.3 % between the trim and the fit.

## Cause
The fit takes the slope of the run's time error against the code, and a least-squares slope over
the codes is a mean cell over 32 codes, almost whatever the fine stage does. The range from code 0
to 511 is 15 cells plus 31/32 of the fine full scale, which the model bench measures at 1.037 cells
at the 737.28 MHz trim (tt), so the range runs about 0.22 % above 511/32 cells. Trimmed to the
range, the slope comes out short by that much, and one code (about 0.5 % of range) decides whether
the row holds.

## Fix
The trim deck reads tap 0 and tap 15 of its first edge as well, and the search aims 511/32 of that
mean cell at the target, which is where sign-LMS settles. The range is still printed and still
sets the loop model's DTC.
