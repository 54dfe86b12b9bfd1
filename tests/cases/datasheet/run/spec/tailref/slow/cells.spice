* The cells of bench tailref
* tailref
