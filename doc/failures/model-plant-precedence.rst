The model's default plant had a valley, not a peak
==================================================

The first closed-loop run of the model, with its built-in Gaussian plant, walked u away from the
optimum at 5 mV a decision, and the lowpass output sat near -3 V.

Cause: in SystemVerilog a unary minus binds tighter than ``**``, so ``-(u - c) ** 2`` is
``(-(u - c)) ** 2``, a positive square. The exponent was positive and the plant had a minimum at
u_opt, so the loop climbed the wrong slope correctly.

Fix: the square is bracketed, ``-((u - c) ** 2)``. The model bench always gives the bench plant's
own table, so the default curve is used only by the sequencer testbench.
