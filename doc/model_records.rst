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
   10    -69.4                   -69.2                 
   20    -65.8                   -65.6                 
   50    -58.8                   -58.7                 
   100   -53.0    -53.1          -52.9    -54.5        
   200   -47.4                   -47.3                 
   500   -41.2                   -41.2                 
   1000  -38.1    -37.8          -37.9    -37.4        
   ====  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, tt

   ===============  =======  =======
   % of full scale  range H  range L
   ===============  =======  =======
   10               -71.3    -71.2  
   20               -65.2    -65.2  
   40               -59.2    -59.1  
   60               -55.6    -55.5  
   80               -53.0    -52.9  
   90               -52.0    -51.8  
   100              -51.0    -50.9  
   110              -50.1    -50.0  
   120              -49.3    -49.1  
   ===============  =======  =======

The model's dynamic range at tt is 56.4 dB, with 5 uA peak as the largest input within -40 dBc and 5.34 nA rms of input noise from 10 kHz to 1 MHz.

ss_hot
------

.. table:: THD in dBc at 80% of full scale, ss_hot

   ====  =======  =============  =======  =============
   kHz   H model  H transistors  L model  L transistors
   ====  =======  =============  =======  =============
   10    -67.9                   -67.7                 
   20    -63.8                   -63.9                 
   50    -56.6                   -56.9                 
   100   -50.9    -48.9          -51.1    -50.4        
   200   -45.4                   -45.7                 
   500   -39.7                   -40.1                 
   1000  -37.1    -36.7          -37.0    -35.9        
   ====  =======  =============  =======  =============

.. table:: Model THD in dBc at 100 kHz against amplitude, ss_hot

   ===============  =======  =======
   % of full scale  range H  range L
   ===============  =======  =======
   10               -69.1    -69.4  
   20               -63.1    -63.4  
   40               -57.0    -57.3  
   60               -53.4    -53.8  
   80               -50.9    -51.1  
   90               -49.8    -50.1  
   100              -48.8    -49.1  
   110              -47.9    -48.1  
   120              -47.1    -47.3  
   ===============  =======  =======

The model's dynamic range at ss_hot is 55.6 dB, with 5 uA peak as the largest input within -40 dBc and 5.89 nA rms of input noise from 10 kHz to 1 MHz.
