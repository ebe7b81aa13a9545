stand-in deck that meets meet_b
* standin meet meet_b
* standin print figure = 1.5
