stand-in deck whose simulator exits with status 3
* standin print figure = 4.5
* standin exit 3
