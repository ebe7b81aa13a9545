stand-in deck that meets meet_a
* standin meet meet_a
* standin print figure = 2.5
