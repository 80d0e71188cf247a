# Behavioural model

The Python model of the buffer is not built yet. This page fixes the definitions that its bench must follow, so that the rows of the specification that rest on the model cannot pass for the wrong reason.

## Parameters

The model describes the buffer by its open-loop gain A0, the poles p1 and p2, the zero, the slew limits SR+ and SR-, the input offset and the input noise density (white and flicker). Each parameter is fitted from block benches run through the same corner header and netlist as the transistor benches, at the corner being judged.

## Agreement with the transistors

The figure settle_error_pct compares the model's 0.1% settling time of the 0.5 V step with the transistors' at the same corner, as a magnitude:

    settle_error_pct = 100 * max over the rising and falling steps of |t_model - t_transistor| / t_transistor

A model that settles too fast is as wrong as one that settles too slowly. A signed ratio would let a two-pole model that omits the fold-node recovery, and so settles early, pass the 15% limit with any error. The measurement code that computes this figure must have a pytest case with the model faster than the transistors and one with it slower, both beyond 15%, and both must fail the row.

## Long records

frame_error_lsb is the worst settling error at the end of a 5 us window over a 1024-sample frame of seeded random levels, in LSB of a 10-bit ADC with 1 V full scale. noise_uvrms is the output noise of the application circuit integrated from 1 Hz to 100 kHz, resistors included.
