Design failures
===============

No circuit has been simulated yet, so no design failure has been met.
