not a netlist
 garbage %%
