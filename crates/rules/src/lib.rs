//! The sky130A rule table and the rule checker that every generated shape passes before a file is
//! written.

pub mod check;
pub mod region;
pub mod table;

pub use check::{check, Violation};
pub use table::{Check, Derived, Rule, RuleLayer, RuleTable, TableError, KIT};
