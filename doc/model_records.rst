Model records
=============

This page is written by ``doc/records.py`` from the files that ``make model-records``
leaves in ``build/model-records``. At each corner the model bench fits the Verilog-A
model to the extracted core and the schematic network, and ``model/sweep.py`` runs
the fitted model at 80% of full scale from 10 kHz to 1 MHz and at 100 kHz from 10% to
120% of full scale. The transistor figures are from the extracted core: the thd_h and
thd_l benches at 100 kHz and the model bench's own transistor run at 1 MHz.
The model leaves out the follower's distortion and the swing limits at x and z, which
matter most at 100 kHz and at the slow, hot corner, so the tables give both views there.
The own rows compare the two at 1 MHz, where the mirror and the Y port dominate.

tt
--

.. table:: THD in dBc at 80% of full scale, tt

   ====  =======  =============  =======  =============
   kHz   H model  H transistors  L model  L transistors
   ====  =======  =============  =======  =============
   10    -60.7                   -61.0                 
   20    -60.0                   -60.3                 
   50    -57.1                   -57.2                 
   100   -52.8    -53.2          -52.8    -53.9        
   200   -47.7                   -47.6                 
   500   -41.6                   -41.6                 
   1000  -38.4    -38.2          -38.4    -37.8        
   ====  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, tt

   ===============  =======  =======
   % of full scale  range H  range L
   ===============  =======  =======
   10               -71.0    -71.0  
   20               -65.0    -65.0  
   40               -58.9    -58.9  
   60               -55.4    -55.3  
   80               -52.8    -52.8  
   90               -51.8    -51.7  
   100              -50.8    -50.8  
   110              -49.9    -49.9  
   120              -49.1    -49.1  
   ===============  =======  =======

The model's dynamic range at tt is 56.6 dB, with 5 uA peak as the largest input within -40 dBc and 5.23 nA rms of input noise from 10 kHz to 1 MHz.

ss_hot
------

.. table:: THD in dBc at 80% of full scale, ss_hot

   ====  =======  =============  =======  =============
   kHz   H model  H transistors  L model  L transistors
   ====  =======  =============  =======  =============
   10    -58.9                   -59.0                 
   20    -58.2                   -58.3                 
   50    -55.2                   -55.4                 
   100   -50.9    -49.7          -51.1    -50.5        
   200   -45.9                   -46.2                 
   500   -40.3                   -40.7                 
   1000  -37.4    -36.9          -37.6    -36.3        
   ====  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, ss_hot

   ===============  =======  =======
   % of full scale  range H  range L
   ===============  =======  =======
   10               -69.1    -69.3  
   20               -63.1    -63.3  
   40               -57.0    -57.2  
   60               -53.4    -53.7  
   80               -50.9    -51.1  
   90               -49.8    -50.0  
   100              -48.9    -49.1  
   110              -48.0    -48.2  
   120              -47.2    -47.4  
   ===============  =======  =======

The model's dynamic range at ss_hot is 55.9 dB, with 5 uA peak as the largest input within -40 dBc and 5.66 nA rms of input noise from 10 kHz to 1 MHz.
