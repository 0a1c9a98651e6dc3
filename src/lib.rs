pub mod kit;
pub mod layout;
pub mod netlist;
pub mod output;
pub mod sizing;
