Bias start-up pull-up had no model at ss
========================================

The first start-up pull-up of the bias was one pfet of w = 0.42 um and
l = 20 um. At ss the kit's model for that size aborted the operating point
with "Fatal: Pclm = -0.00102 is not positive", so no bias bench could run
at the slow corner.

The pull-up is now two pfets of l = 10 um in series, which the model accepts
at every corner. The standing current stays between 0.4 and 0.8 uA.
