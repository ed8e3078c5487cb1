# knitflop PCell library
