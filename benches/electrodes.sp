* electrode leads: 51 kohm || 47 nF in the INP lead, 1 kohm in the INN lead
rleadp ep inp 51k
cleadp ep inp 47n
rleadn en inn 1k
