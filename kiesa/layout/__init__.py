"""Magic Tcl writers"""
