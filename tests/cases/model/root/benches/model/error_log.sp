stand-in deck whose log holds an error
* standin print Error: no such vector v(vout)
