# A drawn core

Some text.

*The drawn core, 100.50 x 20.00 um (2 010 um²), from a GDS as a script draws it (commit
abc1234). More caption.*

Another paragraph (commit fff0000).
