Comparator hysteresis through kickback
======================================

While the comparator was in reset its tail floated at the last input less a threshold, so the
next kick depended on the previous decision and the threshold moved by 0.45 mV after a 500 mV
decision. A PMOS now precharges the tail with the drains. The threshold after decisions of
either sign now agrees within 0.02 mV.
