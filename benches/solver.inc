* solver options
* A gmin stepping factor of 30 in place of 10 found the operating point in
* about three quarters of the time at tt, and in a mismatch draw where 10 failed.
.options method=gear reltol=1e-4 klu gminfactor=30
