# Mirror layout dummy gate contacts

The first drawing of the mirror put an mcon on every gate contact, the dummies included, although a dummy's gate is tied to vdd through local interconnect and has no first metal over it. Both DRC decks flagged every such contact for want of met1 enclosure (m1.4 in KLayout, met1.4 in Magic). The mcon is now drawn only where a gate's met1 stub lands on it, and DRC is clean.
