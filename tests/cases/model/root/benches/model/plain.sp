stand-in deck that prints its load
* standin print figure = 3.5
