Design failures
===============

Each failure met while building the circuit, with its cause and the fix.
