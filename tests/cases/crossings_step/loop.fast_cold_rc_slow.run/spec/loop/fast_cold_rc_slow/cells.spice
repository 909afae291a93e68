* The cells of bench loop
* bias_ref
* step_bias
