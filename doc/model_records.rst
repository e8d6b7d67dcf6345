Model records
=============

This page is written by ``doc/records.py`` from the files that ``make model-records``
leaves in ``build/model-records``. At each corner the model bench fits the Verilog-A
model to the extracted core and network, and ``model/sweep.py`` runs
the fitted model at 80% of full scale from 10 kHz to 1 MHz and at 100 kHz from 10% to
120% of full scale, in ranges H, M and L. The transistor figures are from the extracted
core: the thd_h, thd_m and thd_l benches at 100 kHz and the model bench's own
transistor run at 1 MHz.
The model leaves out the follower's distortion and the swing limits at x and z, which
matter most at 100 kHz and at the slow, hot corner, so the tables give both views there.
The own rows compare the two at 1 MHz, where the mirror and the Y port dominate.

tt
--

.. table:: THD in dBc at 80% of full scale, tt

   ====  =======  =============  =======  =============  =======  =============
   kHz   H model  H transistors  M model  M transistors  L model  L transistors
   ====  =======  =============  =======  =============  =======  =============
   10    -60.7                   -60.7                   -61.2                 
   20    -60.3                   -60.5                   -60.9                 
   50    -58.2                   -59.5                   -59.2                 
   100   -54.5    -53.9          -57.1    -56.4          -55.9    -55.3        
   200   -49.5                   -52.8                   -51.0                 
   500   -42.7                   -45.8                   -43.8                 
   1000  -38.6    -38.2          -41.2    -41.3          -39.3    -39.8        
   ====  =======  =============  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, tt

   ===============  =======  =======  =======
   % of full scale  range H  range M  range L
   ===============  =======  =======  =======
   10               -72.7    -74.8    -73.4  
   20               -66.7    -68.8    -67.4  
   40               -60.7    -62.9    -61.5  
   60               -57.1    -59.5    -58.2  
   80               -54.5    -57.1    -55.9  
   90               -53.4    -56.1    -54.9  
   100              -52.4    -55.2    -54.0  
   110              -51.5    -54.3    -53.1  
   120              -50.6    -53.4    -52.2  
   ===============  =======  =======  =======

The model's dynamic range at tt is 56.6 dB, with 5 uA peak as the largest input within -40 dBc and 5.22 nA rms of input noise from 10 kHz to 1 MHz.

ss_hot
------

.. table:: THD in dBc at 80% of full scale, ss_hot

   ====  =======  =============  =======  =============  =======  =============
   kHz   H model  H transistors  M model  M transistors  L model  L transistors
   ====  =======  =============  =======  =============  =======  =============
   10    -59.1                   -59.0                   -59.2                 
   20    -58.6                   -58.9                   -59.0                 
   50    -56.2                   -58.0                   -57.7                 
   100   -52.4    -50.7          -55.8    -53.1          -55.0    -52.8        
   200   -47.4                   -51.9                   -50.5                 
   500   -41.1                   -45.2                   -43.5                 
   1000  -37.2    -36.8          -40.6    -40.1          -38.9    -40.1        
   ====  =======  =============  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, ss_hot

   ===============  =======  =======  =======
   % of full scale  range H  range M  range L
   ===============  =======  =======  =======
   10               -71.2    -74.3    -73.5  
   20               -65.2    -68.3    -67.4  
   40               -59.0    -62.2    -61.3  
   60               -55.3    -58.6    -57.7  
   80               -52.4    -55.8    -55.0  
   90               -51.1    -54.5    -53.7  
   100              -49.9    -53.3    -52.5  
   110              -48.8    -52.3    -51.4  
   120              -47.9    -51.3    -50.4  
   ===============  =======  =======  =======

The model's dynamic range at ss_hot is 55.9 dB, with 5 uA peak as the largest input within -40 dBc and 5.64 nA rms of input noise from 10 kHz to 1 MHz.
