stand-in deck whose notes hold a step failure
* standin print figure = 5.5
* standin note Timestep too small; time = 1e-06
